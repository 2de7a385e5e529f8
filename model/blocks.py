"""Sinpa block simulations for the model"""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

SWEEP_STEP = 0.3
SWEEP_LIMIT = 0.6

CORE_DECK = """\
* Sinpa model block simulations in held phases

.include {header}
.include {netlist}
.include {root}/benches/next_stage.sp

* supply and references, with ammeters at the core
vdd vdd 0 {{vdd}}
vrefp refp_s 0 dc 1.2 ac 0
vrefn refn_s 0 dc 0.6 ac 0
vvcm vcm_s 0 0.9
vvcmi vcmi_s 0 0.95
rrefp refp_s refp 10
rrefn refn_s refn 10
rvcm vcm_s vcm 10
rvcmi vcmi_s vcmi 10
crefp refp 0 100p
crefn refn 0 100p
cvcm vcm 0 100p
cvcmi vcmi 0 100p
vmrefp refp refpc 0
vmrefn refn refnc 0
rinp vcm vinp 100
rinn vcm vinn 100
vvcmdc vcm_dc 0 0.9

* held phase levels, each on its own source so that the control section can change phase
{levels}

* bias generator and core, the output joined to the MDAC side through ammeters
xbias vdd 0 ibias sinpa_bias
xcore vdd 0 vinp vinn refpc refnc vcm vcmi ibias outp outn fbp fbn cmo cmg
+ {pins} sinpa_core
vmfbp outp fbp 0
vmfbn outn fbn 0
xnext vdd outp outn next next_b vcm_dc next_stage

* held output, differential servo on both stages' summing nodes
* The servo reaches the summing nodes only through 1 Gohm and a 1 F filter, so it sets the DC
* output and is open at every AC and noise frequency, where Cf closes the loop. The summing nodes
* of the sampling stage are held by their own switches.
vtarget target 0 0
* Its gain of 100 holds the output within a hundredth of the amplifier's input offset of the target
* (a gain of 10 let a 10 mV offset move it by 1 mV); 1000 took three times the CPU time to converge.
bservo servo_raw 0 v = 100*(v(outp) - v(outn) - v(target))
rservo servo_raw servo 1G noisy=0
cservo servo 0 1
bsump sump 0 v = v(vcmi) + v(servo)/2
bsumn sumn 0 v = v(vcmi) - v(servo)/2
rsum1p xcore.sum1p sump 1G noisy=0
rsum1n xcore.sum1n sumn 1G noisy=0
rsum2p xcore.sum2p sump 1G noisy=0
rsum2n xcore.sum2n sumn 1G noisy=0

* output common mode held at vcm through the current-source gates
* This stands in for the SC CMFB, which has no DC path in a held phase.
bcm cm_raw 0 v = 0.65 + 30*((v(outp) + v(outn))/2 - v(vcm))
rcm cm_raw cmg 1G noisy=0
ccm cmg 0 1
rcmo cmo vcm 1G noisy=0

* capacitance run: summing nodes driven in common mode and the output pinned, both switched in by
* resistors that are 1e15 ohm otherwise
* A differential drive swings the first-stage outputs by tens of volts in the linear analysis, and
* their wiring couples currents into the reference ammeters.
vac1p ac1p 0 dc 0.95 ac 1
vac1n ac1n 0 dc 0.95 ac 1
vac2p ac2p 0 dc 0.95 ac 1
vac2n ac2n 0 dc 0.95 ac 1
rac1p xcore.sum1p ac1p 1e15 noisy=0
rac1n xcore.sum1n ac1n 1e15 noisy=0
rac2p xcore.sum2p ac2p 1e15 noisy=0
rac2n xcore.sum2n ac2n 1e15 noisy=0
vpin pin 0 dc 0.9 ac 0
rpinp outp pin 1e15 noisy=0
rpinn outn pin 1e15 noisy=0

* noise analysis input (only the output noise is used)
vnin nin 0 dc 0 ac 1
rnin nin 0 1k noisy=0
rtemp vcm 0 1meg noisy=0

.nodeset v(outp)=0.9 v(outn)=0.9 v(xcore.sum1p)=0.95 v(xcore.sum1n)=0.95 v(xcore.sum2p)=0.95 v(xcore.sum2n)=0.95

.control
set num_threads=1
{stages}
echo "blocks: done"
.endc

.end
"""

STAGE_CONTROL = """\
* stage {stage} amplifying at code 0
{phase}

* Join the servos directly for the DC sweep, where the operating points converge in a fraction of the
* iterations that they take through the 1 Gohm filters, and open them again for the noise run.
echo "blocks: stage {stage} held output swept"
alter rservo = 1
alter rsum{stage}p = 1
alter rsum{stage}n = 1
alter rcm = 1
dc vtarget {low} {high} {step}
let output = v(outp) - v(outn)
let summing = v(xcore.sum{stage}p) - v(xcore.sum{stage}n)
let common = (v(outp) + v(outn))/2
wrdata {directory}/sweep{stage}.txt output summing common
destroy all
alter rservo = 1e9
alter rsum{stage}p = 1e9
alter rsum{stage}n = 1e9
alter rcm = 1e9

echo "blocks: stage {stage} output noise"
noise v(outp,outn) vnin dec 5 10k 10G 1
let noise{stage} = onoise_total
echo "noise{stage} = $&noise{stage}"
destroy all

* capacitances at code +1, Cs from the references and Cf from the output into the summing nodes
* First the whole summing-node capacitance, with both summing nodes driven in common mode. Cs and Cf
* are then each taken with the summing nodes held, from the reference sources and from the output
* pins in turn, because the driven summing nodes move the amplifier's inner nodes, whose wiring couples
* femtofarads of current into the reference ammeters that vary with the sample's operating point.
echo "blocks: stage {stage} capacitances at 1 MHz"
alter vlevel_d{stage}z dc = 0
alter vlevel_d{stage}p dc = {vdd}
alter rac{stage}p = 1e-3
alter rac{stage}n = 1e-3
alter rpinp = 1e-3
alter rpinn = 1e-3
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let ct{stage}_p = real(-imag(i(vac{stage}p))/omega)
let ct{stage}_n = real(-imag(i(vac{stage}n))/omega)
echo "ct{stage}_p = $&ct{stage}_p"
echo "ct{stage}_n = $&ct{stage}_n"
destroy all
alter @vac{stage}p[acmag] = 0
alter @vac{stage}n[acmag] = 0
alter @vrefp[acmag] = 1
alter @vrefn[acmag] = 1
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let cs{stage}_p = real(imag(i(vac{stage}p)/v(refp))/omega)
let cs{stage}_n = real(imag(i(vac{stage}n)/v(refn))/omega)
echo "cs{stage}_p = $&cs{stage}_p"
echo "cs{stage}_n = $&cs{stage}_n"
destroy all
alter @vrefp[acmag] = 0
alter @vrefn[acmag] = 0
alter @vpin[acmag] = 1
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let cf{stage}_p = real(imag(i(vac{stage}p)/v(outp))/omega)
let cf{stage}_n = real(imag(i(vac{stage}n)/v(outn))/omega)
echo "cf{stage}_p = $&cf{stage}_p"
echo "cf{stage}_n = $&cf{stage}_n"
destroy all
alter @vpin[acmag] = 0
alter @vac{stage}p[acmag] = 1
alter @vac{stage}n[acmag] = 1
alter vlevel_d{stage}z dc = {vdd}
alter vlevel_d{stage}p dc = 0
alter rac{stage}p = 1e15
alter rac{stage}n = 1e15
alter rpinp = 1e15
alter rpinn = 1e15
"""

PINS = ("d1p", "d1m", "d1z", "d2p", "d2m", "d2z", "ph1", "ph1b", "ph1e", "ph1eb", "ph2", "ph2b", "ph2e", "ph2eb",
        "sel1", "sel2", "next", "next_b")

# held levels: stage 1 amplifies and stage 2 samples in ph1, stage 2 amplifies and the back end samples in ph2
HIGH_IN_PH1 = ("d1z", "ph1", "ph1e", "ph2b", "ph2eb", "sel1", "next_b")
HIGH_IN_PH2 = ("d2z", "ph1b", "ph1eb", "ph2", "ph2e", "sel2", "next")


def phase_lines(high, vdd):
    return "\n".join(f"alter vlevel_{pin} dc = {vdd if pin in high else 0}" for pin in PINS)


def level_lines(high):
    lines = []
    for pin in PINS:
        level = "{vdd}" if pin in high else "0"
        lines.append(f"vlevel_{pin} {pin}_s 0 {level}")
        lines.append(f"rlevel_{pin} {pin}_s {pin} 50")
    return "\n".join(lines)


SEARCH_DECK = """\
* Sinpa model sub-ADC thresholds by bisection

.include {header}
.include {netlist}

* supply and references, 10 ohm and 100 pF each
vdd vdd 0 {{vdd}}
vrefp refp_s 0 1.2
rrefp refp_s refp 10
crefp refp 0 100p
vrefn refn_s 0 0.6
rrefn refn_s refn 10
crefn refn 0 100p

* latch clock and amplifying phase with the clock generator's shortest lead, and free codes
vlat lat_s 0 pulse(0 {{vdd}} 10n 200p 200p 51n 100n)
rlat lat_s lat 50
vamp amp_s 0 pulse(0 {{vdd}} 11.5n 200p 200p 47n 100n)
ramp amp_s amp 50
vfree free_s 0 0
rforce free_s force 100
rfp free_s fp 100
rfm free_s fm 100

* inputs of each sub-ADC at its own common mode, set by the search below
vinp1 inp1_s 0 pwl(0 {cm1})
vinn1 inn1_s 0 pwl(0 {cm1})
vinp2 inp2_s 0 pwl(0 {cm2})
vinn2 inn2_s 0 pwl(0 {cm2})
rinp1 inp1_s inp1 100
rinn1 inn1_s inn1 100
rinp2 inp2_s inp2 100
rinn2 inn2_s inn2 100

* one sub-ADC a stage, each loaded by its DAC switch gates
xsub1 vdd 0 inp1 inn1 refp refn lat amp force fp fm d1p d1m d1z hi1 lo1 sinpa_subadc
xsub2 vdd 0 inp2 inn2 refp refn lat amp force fp fm d2p d2m d2z hi2 lo2 sinpa_subadc
xld1p 0 d1p 0 0 sky130_fd_pr__nfet_01v8 w=35 l=0.15 ad=10.2 as=10.2 pd=70.6 ps=70.6
xld1m 0 d1m 0 0 sky130_fd_pr__nfet_01v8 w=35 l=0.15 ad=10.2 as=10.2 pd=70.6 ps=70.6
xld1z 0 d1z 0 0 sky130_fd_pr__nfet_01v8 w=35 l=0.15 ad=10.2 as=10.2 pd=70.6 ps=70.6
xld2p 0 d2p 0 0 sky130_fd_pr__nfet_01v8 w=35 l=0.15 ad=10.2 as=10.2 pd=70.6 ps=70.6
xld2m 0 d2m 0 0 sky130_fd_pr__nfet_01v8 w=35 l=0.15 ad=10.2 as=10.2 pd=70.6 ps=70.6
xld2z 0 d2z 0 0 sky130_fd_pr__nfet_01v8 w=35 l=0.15 ad=10.2 as=10.2 pd=70.6 ps=70.6

* Relax reltol to 1e-3, a third of the search's last bracket of 3 mV.
.option reltol=1e-3

.save v(vdd) v(hi1) v(lo1) v(hi2) v(lo2)

.control
set num_threads=1

* halve each threshold's bracket in turn, both sub-ADCs in the same runs
* Each run holds -0.3 V, the lower and then the upper test level for a cycle each, so every comparator
* decides from a cycle that it decided low, as on a rising ramp.
set low0 = {lower_low}
set high0 = {lower_high}
set low1 = {upper_low}
set high1 = {upper_high}
set low2 = {lower_low}
set high2 = {lower_high}
set low3 = {upper_low}
set high3 = {upper_high}
set step = 1
repeat {halvings}
  let middle = ($low0 + $high0) / 2
  set mid0 = "$&middle"
  let middle = ($low1 + $high1) / 2
  set mid1 = "$&middle"
  let middle = ($low2 + $high2) / 2
  set mid2 = "$&middle"
  let middle = ($low3 + $high3) / 2
  set mid3 = "$&middle"
  let level = {cm1} + $mid0 / 2
  set p0 = "$&level"
  let level = {cm1} - $mid0 / 2
  set n0 = "$&level"
  let level = {cm1} + $mid1 / 2
  set p1 = "$&level"
  let level = {cm1} - $mid1 / 2
  set n1 = "$&level"
  let level = {cm2} + $mid2 / 2
  set p2 = "$&level"
  let level = {cm2} - $mid2 / 2
  set n2 = "$&level"
  let level = {cm2} + $mid3 / 2
  set p3 = "$&level"
  let level = {cm2} - $mid3 / 2
  set n3 = "$&level"
  alter @vinp1[pwl] = [ 0 {start1_p} 100n {start1_p} 100.2n $p0 200n $p0 200.2n $p1 ]
  alter @vinn1[pwl] = [ 0 {start1_n} 100n {start1_n} 100.2n $n0 200n $n0 200.2n $n1 ]
  alter @vinp2[pwl] = [ 0 {start2_p} 100n {start2_p} 100.2n $p2 200n $p2 200.2n $p3 ]
  alter @vinn2[pwl] = [ 0 {start2_n} 100n {start2_n} 100.2n $n2 200n $n2 200.2n $n3 ]
  tran 2n 300n
  let vh = 0.5 * vecmax(v(vdd))
  meas tran r0 find v(lo1) at=190n
  meas tran r1 find v(hi1) at=290n
  meas tran r2 find v(lo2) at=190n
  meas tran r3 find v(hi2) at=290n
  if r0 gt vh
    set high0 = $mid0
  else
    set low0 = $mid0
  end
  if r1 gt vh
    set high1 = $mid1
  else
    set low1 = $mid1
  end
  if r2 gt vh
    set high2 = $mid2
  else
    set low2 = $mid2
  end
  if r3 gt vh
    set high3 = $mid3
  else
    set low3 = $mid3
  end
  echo "blocks: search step $step of {halvings}: lo1 $low0 $high0, hi1 $low1 $high1, lo2 $low2 $high2, hi2 $low3 $high3"
  let next = $step + 1
  set step = "$&next"
  destroy all
end
echo "bracket_lo1 = $low0 $high0"
echo "bracket_hi1 = $low1 $high1"
echo "bracket_lo2 = $low2 $high2"
echo "bracket_hi2 = $low3 $high3"
echo "blocks: done"
.endc

.end
"""

# threshold search: brackets in V differential of each threshold's magnitude, halved once a run of three cycles
# The brackets reach further out than in, because a low input common mode raises both magnitudes.
THRESHOLD = 0.15
SEARCH_INNER = 0.102
SEARCH_OUTER = 0.294
SEARCH_HALVINGS = 6
VCM = 0.9
LEAD_LEVEL = -0.3


class SimulationError(RuntimeError):
    pass


@dataclass
class Stage:
    cs: float
    cf: float
    cp: float
    offset: float
    noise: float
    output: np.ndarray
    summing: np.ndarray

    @property
    def beta(self):
        return self.cf / (self.cs + self.cf + self.cp)


@dataclass
class Blocks:
    stage1: Stage
    stage2: Stage
    thresholds1: tuple
    thresholds2: tuple
    kelvin: float
    stage2_cm: float = None


def environment():
    """Header, netlist and run folder from signoff's variables."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not set: {' '.join(missing)}")
    header, netlist, directory = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"missing {path}")
    directory.mkdir(parents=True, exist_ok=True)
    return header, netlist, directory


def run_ngspice(deck, directory, name, reuse=False):
    """Run one deck in batch mode and return its checked log, or check the log of an earlier run."""
    log = directory / f"{name}.log"
    if reuse:
        if not log.is_file():
            raise SimulationError(f"missing {log}")
        text = log.read_text()
    else:
        path = directory / f"{name}.sp"
        path.write_text(deck)
        print(f"blocks: ngspice {path.name}", flush=True)
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=directory, capture_output=True, text=True)
        text = result.stdout + result.stderr
        log.write_text(text)
        if result.returncode != 0:
            raise SimulationError(f"{name}: ngspice exit {result.returncode}, see {log}")
    for pattern in (r"^Error", r"error:", r"singular matrix", r"Timestep too small", r"simulation\(s\) aborted",
                    r"no such vector", r"failed"):
        for match in re.finditer(pattern, text, re.IGNORECASE | re.MULTILINE):
            line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.start())]
            # gmin stepping that fails hands over to true gmin stepping, which then converges
            if "gmin stepping failed" not in line:
                raise SimulationError(f"{name}: '{line.strip()}', see {log}")
    if "blocks: done" not in text:
        raise SimulationError(f"{name}: the run did not finish, see {log}")
    return text


def figures(text, names):
    """Values printed as 'name = number'; every name must appear once with a finite value."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise SimulationError(f"'{name}' printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise SimulationError(f"'{name}' is not a number: {found[0]}") from None
        if not np.isfinite(value):
            raise SimulationError(f"'{name}' is not finite: {found[0]}")
        values[name] = value
    return values


def table(path, columns):
    """Columns of a wrdata file, each vector written with its scale."""
    if not path.is_file():
        raise SimulationError(f"missing {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None
    if data.shape[1] != 2 * columns or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: expected {2 * columns} finite columns, found shape {data.shape}")
    return data[:, 0], data[:, 1::2]


def sweep_core(header, netlist, directory, vdd, reuse=False):
    stages = []
    for stage, high in ((1, HIGH_IN_PH1), (2, HIGH_IN_PH2)):
        stages.append(STAGE_CONTROL.format(stage=stage, phase=phase_lines(high, vdd), low=-SWEEP_LIMIT,
                                           high=SWEEP_LIMIT, step=SWEEP_STEP, directory=directory, vdd=vdd))
    deck = CORE_DECK.format(header=header, netlist=netlist, root=ROOT, levels=level_lines(HIGH_IN_PH1),
                            pins=" ".join(PINS[:16]), stages="\n".join(stages))
    text = run_ngspice(deck, directory, "core", reuse)
    names = []
    for stage in (1, 2):
        names += [f"noise{stage}"]
        names += [f"{kind}{stage}_{side}" for kind in ("ct", "cs", "cf") for side in "pn"]
    values = figures(text, names)
    for stage in (1, 2):
        for side in "pn":
            # the rest of the summing node: amplifier input, switches and wiring
            values[f"cp{stage}_{side}"] = (values[f"ct{stage}_{side}"] - values[f"cs{stage}_{side}"]
                                           - values[f"cf{stage}_{side}"])
        for kind in ("cs", "cf", "cp"):
            for side in "pn":
                if values[f"{kind}{stage}_{side}"] <= 0:
                    raise SimulationError(f"core: {kind}{stage}_{side} is not positive")
    sweeps = []
    for stage in (1, 2):
        target, sweep = table(directory / f"sweep{stage}.txt", 3)
        if np.max(np.abs(sweep[:, 0] - target)) > 1e-3 or np.max(np.abs(sweep[:, 2] - 0.9)) > 0.02:
            raise SimulationError(f"core: stage {stage} output not held at its swept level or off vcm")
        values[f"offset{stage}"] = float(np.interp(0.0, sweep[:, 0], sweep[:, 1]))
        sweeps.append(sweep)
    return values, sweeps


def bracket(text, name):
    """Last bracket of one threshold search, as printed by the deck."""
    found = re.findall(rf"^{name} = (\S+) (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise SimulationError(f"'{name}' printed {len(found)} times")
    try:
        low, high = (float(word) for word in found[0])
    except ValueError:
        raise SimulationError(f"'{name}' is not a pair of numbers: {' '.join(found[0])}") from None
    return low, high


def search_thresholds(header, netlist, directory, stage2_cm, reuse=False):
    """Both sub-ADCs' thresholds, stage 1's at vcm and stage 2's at the amplifier's output common mode."""
    if not 0.5 < stage2_cm < 1.3:
        raise SimulationError(f"search: stage 2 input common mode {stage2_cm:.4f} V is out of range")
    starts = {}
    for stage, common in ((1, VCM), (2, stage2_cm)):
        starts[f"start{stage}_p"] = f"{common + LEAD_LEVEL / 2:.5f}"
        starts[f"start{stage}_n"] = f"{common - LEAD_LEVEL / 2:.5f}"
    deck = SEARCH_DECK.format(header=header, netlist=netlist, cm1=f"{VCM:.5f}", cm2=f"{stage2_cm:.5f}",
                              lower_low=f"{-SEARCH_OUTER:g}", lower_high=f"{-SEARCH_INNER:g}",
                              upper_low=f"{SEARCH_INNER:g}", upper_high=f"{SEARCH_OUTER:g}", halvings=SEARCH_HALVINGS,
                              **starts)
    text = run_ngspice(deck, directory, "search", reuse)
    result = []
    for stage in (1, 2):
        pair = []
        for side, sign in (("lo", -1), ("hi", 1)):
            low, high = bracket(text, f"bracket_{side}{stage}")
            ends = sorted((sign * SEARCH_INNER, sign * SEARCH_OUTER))
            width = (SEARCH_OUTER - SEARCH_INNER) / 2 ** SEARCH_HALVINGS
            if abs(high - low - width) > 1e-6:
                raise SimulationError(f"search: {side}{stage} bracket {low:g} to {high:g} is not {width:g} wide")

            # a search that never moved one end lies at or beyond that end of its bracket
            if low <= ends[0] + 1e-6 or high >= ends[1] - 1e-6:
                raise SimulationError(f"search: {side}{stage} threshold outside {ends[0]:g} to {ends[1]:g} V")
            pair.append((low + high) / 2)
        result.append(tuple(pair))
    return result


def stage_from(values, sweep, stage):
    def mean(kind):
        return (values[f"{kind}{stage}_p"] + values[f"{kind}{stage}_n"]) / 2

    return Stage(cs=mean("cs"), cf=mean("cf"), cp=mean("cp"), offset=values[f"offset{stage}"],
                 noise=values[f"noise{stage}"], output=sweep[:, 0], summing=sweep[:, 1])


def conditions(header):
    """Supply and temperature of a run, from its header."""
    text = header.read_text()
    supply = re.search(r"^\.param vdd=(\S+)", text, re.MULTILINE)
    temperature = re.search(r"^\.temp (\S+)", text, re.MULTILINE)
    if not supply or not temperature:
        raise SimulationError(f"{header}: no supply or temperature")
    return float(supply.group(1)), float(temperature.group(1)) + 273.15


def simulate(thresholds_too=True, reuse=None):
    """Every block simulation of one corner and sample, from signoff's variables.

    With reuse, the logs and tables of an earlier run in that folder are read again instead.
    """
    if reuse:
        directory = Path(reuse)
        header, netlist = directory / "header.spice", directory / "cells.spice"
    else:
        header, netlist, directory = environment()
    vdd, kelvin = conditions(header)
    values, sweeps = sweep_core(header, netlist, directory, vdd, bool(reuse))
    stage1, stage2 = stage_from(values, sweeps[0], 1), stage_from(values, sweeps[1], 2)
    if not thresholds_too:
        return Blocks(stage1=stage1, stage2=stage2, thresholds1=None, thresholds2=None, kelvin=kelvin)

    # stage 2's sub-ADC takes stage 1's residue at the output common mode of the held phase
    stage2_cm = float(np.interp(0.0, sweeps[0][:, 0], sweeps[0][:, 2]))
    thresholds1, thresholds2 = search_thresholds(header, netlist, directory, stage2_cm, bool(reuse))
    return Blocks(stage1=stage1, stage2=stage2, thresholds1=thresholds1, thresholds2=thresholds2, kelvin=kelvin,
                  stage2_cm=stage2_cm)


SETTLED_DECK = """\
* Sinpa stage 1 settled residue at three input levels

.include {header}
.include {netlist}
.include {root}/ip/sinpa_routes.spice

* supply and references, 10 ohm and 100 pF each
vsupply vdd 0 {{vdd}}
vrefp refp_source 0 1.2
rrefp refp_source refp 10
crefp refp 0 100p
vrefn refn_source 0 0.6
rrefn refn_source refn 10
crefn refn 0 100p
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 10
cvcm vcm 0 100p
vvcmi vcmi_source 0 0.95
rvcmi vcmi_source vcmi 10
cvcmi vcmi 0 100p

* input, clock and forced codes through their source impedances, both stages at code 0
vinp vinp_source 0 pwl({input_p})
vinn vinn_source 0 pwl({input_n})
rinp vinp_source vinp 100
rinn vinn_source vinn 100
vclk clk_source 0 pwl({clock})
rclk clk_source clk 50
vforce force_source 0 {{vdd}}
vzero zero_source 0 0
rforce1 force_source force1 100
rf1p zero_source f1p 100
rf1m zero_source f1m 100
rforce2 force_source force2 100
rf2p zero_source f2p 100
rf2m zero_source f2m 100

* bias, clock generator, sub-ADCs and core with the output joined to the MDAC side
xbias vdd 0 ibias sinpa_bias
xclock vdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb sel1 sel2 lat1 lat2 sinpa_clkgen
xsub1 vdd 0 vinp vinn refp refn lat1 ph1 force1 f1p f1m d1p d1m d1z hi1 lo1 sinpa_subadc
xsub2 vdd 0 outp outn refp refn lat2 ph2 force2 f2p f2m d2p d2m d2z hi2 lo2 sinpa_subadc
xcore vdd 0 vinp vinn refp refn vcm vcmi ibias outp outn outp outn cmg cmg d1p d1m d1z d2p d2m d2z
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb sel1 sel2 sinpa_core

* routes between the blocks, as in the top level
xroutes 0 ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb sel1 sel2 lat1 lat2 d1p d1m d1z d2p d2m d2z
+ vinp vinn outp outn refp refn vcm ibias sinpa_routes

* back end input, two units a side sampled in ph2 with the bottom plates opened first
xbacknp outp ph2 backp 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbackpp outp ph2b backp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcbackp1 backp bottomp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbackp2 backp bottomp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xbottomnp bottomp ph2e vcm 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbottompp bottomp ph2eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbacknn outn ph2 backn 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbackpn outn ph2b backn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcbackn1 backn bottomn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbackn2 backn bottomn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xbottomnn bottomn ph2e vcm 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbottompn bottomn ph2eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Start the operating point near vcm, because the SC CMFB leaves the output common mode without a
* DC path, and at ff_cold every stepping method then failed from its default guess.
.nodeset v(outp)=0.9 v(outn)=0.9

* Relax reltol to 3e-4 and use KLU, as the settling bench does.
.option reltol=3e-4 klu

.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(ph1e)
echo "blocks: transient, {stop} ns"
tran 0.1n {stop}n 0 0.5n
let residue = v(outp) - v(outn)
let common = (v(outp) + v(outn))/2
let half = 0.5*v(vdd)[0]
{reads}
echo "blocks: done"
.endc

.end
"""

SETTLED_READ = """\
* residue of level {index}, read 0.2 ns before ph1e ends its long phase
meas tran edge{index} when v(ph1e)=half fall=1 td={after}n
let at{index} = edge{index} - 0.2n
meas tran residue{index} find residue at=$&at{index}
meas tran common{index} find common at=$&at{index}
let residue{index}_v = residue{index}
let common{index}_v = common{index}
echo "residue{index}_v = $&residue{index}_v"
echo "common{index}_v = $&common{index}_v"
"""

# clock: four normal periods, then one long ph1 (clk high) for each level after a normal ph2
SETTLED_LEVELS = (-0.14, 0.0, 0.14)
SETTLED_START = 4
SETTLED_LONG = 300.0


def settled_sources(levels):
    """Clock and input PWL points: each level is applied in the middle of a ph1 and amplified in a long ph1."""
    clock = [(0.0, 0.0)]
    time = 0.0
    for _ in range(SETTLED_START):
        clock += [(time + 50, 0.0), (time + 50.2, None), (time + 100, None), (time + 100.2, 0.0)]
        time += 100
    input_points = [(0.0, 0.0)]
    reads = []
    change = time - 25
    for level in levels:
        input_points += [(change, None), (change + 0.2, level)]
        clock += [(time + 50, 0.0), (time + 50.2, None), (time + 50 + SETTLED_LONG, None),
                  (time + 50.2 + SETTLED_LONG, 0.0)]
        reads.append(time + 50 + SETTLED_LONG - 20)
        change = time + 50 + SETTLED_LONG / 2
        time += 50 + SETTLED_LONG
    stop = time + 10

    # fill held values
    filled, last = [], 0.0
    for when, value in input_points:
        value = last if value is None else value
        filled.append((when, value))
        last = value
    high = "{vdd}"
    clock_text = " ".join(f"{when:g}n {high if value is None else f'{value:g}'}" for when, value in clock)
    input_p = " ".join(f"{when:g}n {0.9 + value / 2:.5f}" for when, value in filled)
    input_n = " ".join(f"{when:g}n {0.9 - value / 2:.5f}" for when, value in filled)
    return clock_text, input_p, input_n, reads, stop


def settled_residues(levels=SETTLED_LEVELS):
    """Stage 1 residues of the transistors after a long amplifying phase at each input level."""
    header, netlist, directory = environment()
    clock, input_p, input_n, reads, stop = settled_sources(levels)
    read_text = "\n".join(SETTLED_READ.format(index=index, after=f"{after:g}") for index, after in enumerate(reads))
    deck = SETTLED_DECK.format(header=header, netlist=netlist, root=ROOT, input_p=input_p, input_n=input_n,
                               clock=clock, stop=f"{stop:g}", reads=read_text)
    text = run_ngspice(deck, directory, "settled")
    names = [f"{kind}{index}_v" for index in range(len(levels)) for kind in ("residue", "common")]
    values = figures(text, names)
    residues = np.array([values[f"residue{index}_v"] for index in range(len(levels))])
    commons = np.array([values[f"common{index}_v"] for index in range(len(levels))])
    if np.max(np.abs(commons - 0.9)) > 0.1:
        raise SimulationError(f"settled: output common mode {commons} is off vcm")
    return residues
