"""Sinpa model block-simulation readers"""

import numpy as np
import pytest

from model import bench, blocks

CAPACITORS = {"cs1": 241e-15, "cf1": 240e-15, "cp1": 78e-15, "cs2": 121e-15, "cf2": 120e-15, "cp2": 77e-15}
THRESHOLDS = {"hi1": 0.152, "lo1": -0.141, "hi2": 0.147, "lo2": -0.158}


def write_sweep(path, gain, offset):
    target = np.linspace(-0.6, 0.6, 5)
    columns = [target, target, target, offset - target / gain, target, np.full(5, 0.9)]
    np.savetxt(path, np.column_stack(columns))


def searched(sign, threshold):
    """Last bracket of the deck's bisection for a comparator that decides high above its threshold."""
    low, high = sorted((sign * blocks.SEARCH_INNER, sign * blocks.SEARCH_OUTER))
    for _ in range(blocks.SEARCH_HALVINGS):
        middle = (low + high) / 2
        if middle > threshold:
            high = middle
        else:
            low = middle
    return low, high


def write_search(path, thresholds=THRESHOLDS):
    lines = ["blocks: search step 1 of 6"]
    for name in ("lo1", "hi1", "lo2", "hi2"):
        low, high = searched(1 if name.startswith("hi") else -1, thresholds[name])
        lines.append(f"bracket_{name} = {low:.6e} {high:.6e}")
    lines.append("blocks: done")
    path.write_text("\n".join(lines) + "\n")


def fake_run(directory):
    (directory / "header.spice").write_text("* ss_cold\n.option seed=1\n.temp -20\n.param vdd=1.62\n")
    (directory / "cells.spice").write_text("* cells\n")
    lines = ["blocks: stage 1 output noise", "noise1 = 0.0004", "noise2 = 0.0005"]
    # the deck prints the whole summing-node capacitance ct, of which cp is the rest beside Cs and Cf
    for stage in "12":
        printed = {"cs": CAPACITORS[f"cs{stage}"], "cf": CAPACITORS[f"cf{stage}"],
                   "ct": sum(CAPACITORS[f"{kind}{stage}"] for kind in ("cs", "cf", "cp"))}
        for kind, value in printed.items():
            lines += [f"{kind}{stage}_p = {value * 1.001:g}", f"{kind}{stage}_n = {value * 0.999:g}"]
    lines.append("blocks: done")
    (directory / "core.log").write_text("\n".join(lines) + "\n")
    write_sweep(directory / "sweep1.txt", 3000.0, 1e-3)
    write_sweep(directory / "sweep2.txt", 2500.0, -2e-3)
    write_search(directory / "search.log")
    return directory


def test_run_is_read_back(tmp_path):
    found = blocks.simulate(reuse=fake_run(tmp_path))
    print(f"read back: Cs1 {found.stage1.cs:.4g}, thresholds {found.thresholds1} and {found.thresholds2}", flush=True)
    assert abs(found.stage1.cs - 241e-15) < 1e-20
    assert abs(found.stage2.cf - 120e-15) < 1e-20
    assert abs(found.stage1.cp - 78e-15) < 1e-20
    assert abs(found.stage1.offset - 1e-3) < 1e-12
    assert abs(found.stage2.offset + 2e-3) < 1e-12
    assert abs(found.kelvin - 253.15) < 1e-9

    # each threshold within half the last bracket, lower and upper in their own order
    step = (blocks.SEARCH_OUTER - blocks.SEARCH_INNER) / 2 ** blocks.SEARCH_HALVINGS
    assert abs(found.thresholds1[0] - THRESHOLDS["lo1"]) <= step / 2 + 1e-9
    assert abs(found.thresholds1[1] - THRESHOLDS["hi1"]) <= step / 2 + 1e-9
    assert abs(found.thresholds2[0] - THRESHOLDS["lo2"]) <= step / 2 + 1e-9
    assert abs(found.thresholds2[1] - THRESHOLDS["hi2"]) <= step / 2 + 1e-9
    assert abs(found.stage2_cm - 0.9) < 1e-12


def test_stage2_searched_at_output_common_mode(tmp_path, monkeypatch):
    decks = {}

    def fake_ngspice(deck, directory, name, reuse=False):
        decks[name] = deck
        write_search(directory / "search.log")
        return (directory / "search.log").read_text()

    monkeypatch.setattr(blocks, "run_ngspice", fake_ngspice)
    blocks.search_thresholds(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 0.8734)
    deck = decks["search"]
    print("search deck sources:", [line for line in deck.splitlines() if line.startswith("vin")], flush=True)

    # stage 1's sub-ADC at vcm and stage 2's at the given common mode, from the first cycle on
    assert "vinp1 inp1_s 0 pwl(0 0.90000)" in deck and "vinp2 inp2_s 0 pwl(0 0.87340)" in deck
    assert "@vinp1[pwl] = [ 0 0.75000 100n 0.75000" in deck
    assert "@vinn2[pwl] = [ 0 1.02340 100n 1.02340" in deck
    assert "let level = 0.87340 + $mid3 / 2" in deck and "let level = 0.90000 - $mid0 / 2" in deck


@pytest.mark.parametrize("damage", ["missing sweep", "garbled sweep", "missing figure", "garbled figure",
                                    "nan figure", "repeated figure", "unfinished log", "error in log",
                                    "missing search", "stuck comparator", "negative capacitor", "output not held"])
def test_damaged_run_fails(tmp_path, damage):
    run = fake_run(tmp_path)
    core = run / "core.log"
    if damage == "missing sweep":
        (run / "sweep2.txt").unlink()
    elif damage == "garbled sweep":
        (run / "sweep1.txt").write_text("0.1 0.2 x\n")
    elif damage == "missing figure":
        core.write_text(core.read_text().replace("noise2 = 0.0005\n", ""))
    elif damage == "garbled figure":
        core.write_text(core.read_text().replace("noise2 = 0.0005", "noise2 = 5e-4V"))
    elif damage == "nan figure":
        core.write_text(core.read_text().replace("noise2 = 0.0005", "noise2 = nan"))
    elif damage == "repeated figure":
        core.write_text(core.read_text() + "noise2 = 0.0005\n")
    elif damage == "unfinished log":
        core.write_text(core.read_text().replace("blocks: done", ""))
    elif damage == "error in log":
        core.write_text("Error: unknown subckt: sinpa_core\n" + core.read_text())
    elif damage == "missing search":
        (run / "search.log").unlink()
    elif damage == "stuck comparator":
        write_search(run / "search.log", dict(THRESHOLDS, hi2=1.0))
    elif damage == "negative capacitor":
        core.write_text(core.read_text().replace("cs1_p = ", "cs1_p = -"))
    else:
        data = np.loadtxt(run / "sweep1.txt")
        data[2, 1] += 0.01
        np.savetxt(run / "sweep1.txt", data)
    print(f"damaged run: {damage}", flush=True)
    with pytest.raises(blocks.SimulationError):
        blocks.simulate(reuse=run)


def test_bench_fails_without_signoff_variables(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main(["model"]) == 1
    assert "not set" in capsys.readouterr().err


def test_settled_sources_order_the_levels():
    clock, input_p, _, reads, stop = blocks.settled_sources((-0.14, 0.0, 0.14))
    words = input_p.split()
    changes = [(float(words[index][:-1]), float(words[index + 1])) for index in range(0, len(words), 2)]
    levels = [round(2 * (value - 0.9), 4) for _, value in changes]
    print(f"input levels {sorted(set(levels))}, reads at {reads} ns, stop {stop} ns", flush=True)
    assert levels[-1] == 0.14 and -0.14 in levels
    assert len(reads) == 3 and all(later - earlier == 50 + blocks.SETTLED_LONG for earlier, later in
                                   zip(reads, reads[1:]))

    # every input change falls while clk is high, away from stage 1's sampling phase
    edges = clock.split()
    times = [float(edges[index][:-1]) for index in range(0, len(edges), 2)]
    highs = [edges[index + 1] != "0" for index in range(0, len(edges), 2)]
    for when, _ in changes[1:]:
        state = highs[max(index for index, time in enumerate(times) if time <= when)]
        assert state, f"input changes at {when} ns while clk is low"
