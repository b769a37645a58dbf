// Reset test of sar_cal: no unknown output once rst_n has been asserted
`timescale 1ns/1ps

module sar_cal_reset_tb;

    localparam realtime PERIOD = 5000.0;
    localparam int      THRESHOLD = 150;

    logic       clk;
    logic       rst_n;
    logic       cmp;
    logic [7:0] code;
    logic       cal_en;
    logic       rst_req;
    logic       cal_done;

    sar_cal dut (.*);

    // check points
    int    unknowns = 0;
    bit    watching = 1'b0;
    bit    code_known = 1'b1;
    string phase = "";

    task automatic check(input string when);
        int found;

        found = $isunknown(cal_en) + $isunknown(rst_req) + $isunknown(cal_done);
        if (code_known)
            foreach (code[bit_index]) found += $isunknown(code[bit_index]);
        if (found > 0) begin
            unknowns += found;
            $display("UNKNOWN %s %s at %.0f ns: code %b cal_en %b rst_req %b cal_done %b",
                     phase, when, $realtime, code, cal_en, rst_req, cal_done);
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

    task automatic search(input int decisions_unknown);
        @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        repeat (decisions_unknown) @(posedge clk);
        deciding = 1'b1;
        repeat (10) @(posedge clk);
        #(PERIOD / 8);
        check("at the end of the search");
    endtask

    task automatic reset(input realtime hold);
        rst_n = 1'b0;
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

        // cmp stays unknown through the two synchroniser edges, when no decision is taken
        phase = "search after the first reset";
        search(2);

        // An unknown decision gives an unknown code bit, so with cmp unknown only cal_en, rst_req
        // and cal_done must stay known, and the next reset must clear the code.
        phase = "search on an unknown cmp";
        deciding = 1'b0;
        reset(2 * PERIOD);
        code_known = 1'b0;
        search(12);
        deciding = 1'b0;

        phase = "reset after an unknown code";
        reset(2 * PERIOD);
        phase = "search after that reset";
        search(2);

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
