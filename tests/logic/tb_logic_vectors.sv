// Sinpa logic against model vectors
`timescale 1ns / 1ps

module tb_logic_vectors;

    localparam int FIELDS = 20;

    logic clkq = 1'b0;

    logic        rst_n = 1'b0;
    logic        hi1 = 1'b0, lo1 = 1'b0, hi2 = 1'b0, lo2 = 1'b0;
    logic [7:0]  dbe = 8'd128;
    logic        force1, f1p, f1m, force2, f2p, f2m;
    logic        cal_level, cal_done;
    logic [11:0] dout, w1, w2;

    sinpa_logic dut (
        .clkq(clkq), .rst_n(rst_n),
        .hi1(hi1), .lo1(lo1), .hi2(hi2), .lo2(lo2), .dbe(dbe),
        .force1(force1), .f1p(f1p), .f1m(f1m),
        .force2(force2), .f2p(f2p), .f2m(f2m),
        .cal_level(cal_level), .cal_done(cal_done),
        .dout(dout), .w1(w1), .w2(w2)
    );

    int failures = 0;
    int case_failures = 0;
    int vectors = 0;
    int cases = 0;
    string case_name = "";

    // compare one output word, unknown bits included
    task automatic compare(input string name, input logic [11:0] seen, input logic [11:0] wanted, input string when);
        if (seen !== wanted) begin
            failures++;
            case_failures++;
            if (case_failures <= 10)
                $display("  FAIL %s vector %0d %s: %s = %h, expected %h", case_name, vectors, when, name, seen, wanted);
        end
    endtask

    task automatic close_case();
        if (cases > 0)
            $display("case %s: %0d mismatching words", case_name, case_failures);
    endtask

    initial begin
        string path, line, word;
        int file, fields, declared;
        bit ended;
        logic [11:0] v [FIELDS];

        if (!$value$plusargs("vectors=%s", path)) path = "tests/cases/logic_vectors.txt";
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("cannot open %s", path);
            $display("failures = 1");
            $finish;
        end
        $display("reading %s", path);

        ended = 1'b0;
        while (!$feof(file)) begin
            if ($fgets(line, file) == 0) break;
            if (line.len() < 2 || line.substr(0, 1) == "//") continue;

            // case and end markers
            if ($sscanf(line, "case %s", word) == 1) begin
                close_case();
                case_name = word;
                case_failures = 0;
                cases++;
                continue;
            end
            if ($sscanf(line, "end %d", declared) == 1) begin
                ended = 1'b1;
                if (declared != vectors) begin
                    $display("  FAIL the file declares %0d vectors, %0d were read", declared, vectors);
                    failures++;
                end
                break;
            end

            fields = $sscanf(line, "%h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h",
                             v[0], v[1], v[2], v[3], v[4], v[5], v[6], v[7], v[8], v[9],
                             v[10], v[11], v[12], v[13], v[14], v[15], v[16], v[17], v[18], v[19]);
            if (fields != FIELDS) begin
                $display("  FAIL unparsed line: %s", line);
                failures++;
                continue;
            end

            // inputs a quarter period before the rising edge, as clk rises
            rst_n = v[0][0];
            hi1 = v[1][0];
            lo1 = v[2][0];
            hi2 = v[3][0];
            lo2 = v[4][0];
            dbe = v[5][7:0];
            #25 clkq = 1'b1;

            // after the rising edge
            #10;
            compare("force1", force1, v[6], "after rise");
            compare("f1p", f1p, v[7], "after rise");
            compare("f1m", f1m, v[8], "after rise");
            compare("force2", force2, v[9], "after rise");
            compare("f2p", f2p, v[10], "after rise");
            compare("f2m", f2m, v[11], "after rise");
            compare("cal_level", cal_level, v[12], "after rise");
            compare("cal_done", cal_done, v[13], "after rise");
            compare("w1", w1, v[14], "after rise");
            compare("w2", w2, v[15], "after rise");
            compare("dout", dout, v[16], "after rise");

            // after the falling edge only the force1 group moves
            #40 clkq = 1'b0;
            #10;
            compare("force1", force1, v[17], "after fall");
            compare("f1p", f1p, v[18], "after fall");
            compare("f1m", f1m, v[19], "after fall");
            compare("force2", force2, v[9], "after fall");
            compare("f2p", f2p, v[10], "after fall");
            compare("f2m", f2m, v[11], "after fall");
            compare("cal_level", cal_level, v[12], "after fall");
            compare("cal_done", cal_done, v[13], "after fall");
            compare("w1", w1, v[14], "after fall");
            compare("w2", w2, v[15], "after fall");
            compare("dout", dout, v[16], "after fall");
            #15;
            vectors++;
        end
        close_case();
        $fclose(file);

        // an empty or cut file is a failure
        if (!ended) begin
            $display("  FAIL %s has no end line", path);
            failures++;
        end
        if (vectors == 0 || cases == 0) begin
            $display("  FAIL %s holds no vectors", path);
            failures++;
        end
        $display("%0d vectors in %0d cases", vectors, cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
