// Reset test of sar_cal: no unknown output once rst_n has been asserted
`timescale 1ns/1ps

module sar_cal_reset_tb;

    localparam realtime PERIOD = 5000.0;
    localparam int      THRESHOLD = 150;

    logic       clk;
    logic       rst_n;
    logic       cmp;
    logic       range_sel;
    logic [7:0] code;
    logic       cal_en;
    logic       rst_req;
    logic       range_hi;
    logic       cal_done;

    sar_cal dut (.*);

    // check points
    int    unknowns = 0;
    bit    watching = 1'b0;
    bit    code_known = 1'b1;
    string phase = "";

    task automatic check(input string when);
        int found;

        found = $isunknown(cal_en) + $isunknown(rst_req) + $isunknown(range_hi) + $isunknown(cal_done);
        if (code_known)
            foreach (code[bit_index]) found += $isunknown(code[bit_index]);
        if (found > 0) begin
            unknowns += found;
            $display("UNKNOWN %s %s at %.0f ns: code %b cal_en %b rst_req %b range_hi %b cal_done %b",
                     phase, when, $realtime, code, cal_en, rst_req, range_hi, cal_done);
        end
    endtask

    always @(clk) if (watching) #1 check("after a clk edge");

    // clock, first unknown and then running
    bit running = 1'b0;

    initial begin
        #1000;
        repeat (3) begin
            clk = 1'b0;
            #(PERIOD / 4) clk = 1'bx;
            #(PERIOD / 4) clk = 1'b1;
            #(PERIOD / 4) clk = 1'bx;
            #(PERIOD / 4);
        end
        wait (running);
        forever begin
            clk = 1'b0;
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2);
        end
    end

    // StrongARM, deciding at the falling edge while the bench lets it
    bit deciding = 1'b0;

    always @(negedge clk) cmp <= deciding ? (code < THRESHOLD) : 1'bx;

    // range_sel becomes known after the edge given, at the latest the seventh, so that the edge
    // that ends calibration passes on a known level
    task automatic search(input int decisions_unknown, input int range_unknown, input logic level);
        @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        fork
            begin
                repeat (decisions_unknown) @(posedge clk);
                deciding = 1'b1;
            end
            begin
                repeat (range_unknown) @(posedge clk);
                #(PERIOD / 8) range_sel = level;
            end
        join
        repeat (10) @(posedge clk);
        #(PERIOD / 8);
        check("at the end of the search");
    endtask

    task automatic reset(input realtime hold);
        rst_n = 1'b0;
        range_sel = 1'bx;
        code_known = 1'b1;
        #1 check("on reset");
        #(hold);
        check("at the end of reset");
    endtask

    initial begin
        // every input unknown, then reset asserted while clk is still unknown
        #(1000 + 2.375 * PERIOD);
        phase = "first reset";
        watching = 1'b1;
        reset(PERIOD / 2);

        running = 1'b1;
        #(2 * PERIOD);

        // cmp stays unknown through the two synchroniser edges, when no decision is taken, and
        // range_sel through most of calibration, which holds range_hi low
        phase = "search after the first reset";
        search(2, 7, 1'b1);

        // An unknown decision gives an unknown code bit, so with cmp unknown only cal_en, rst_req,
        // range_hi and cal_done must stay known, and the next reset must clear the code.
        phase = "search on an unknown cmp";
        deciding = 1'b0;
        reset(2 * PERIOD);
        code_known = 1'b0;
        search(12, 4, 1'b0);
        deciding = 1'b0;

        phase = "reset after an unknown code";
        reset(2 * PERIOD);
        phase = "search after that reset";
        search(2, 7, 1'b1);

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
