// Self-checking testbench of sar_cal against the model's calibration equation
`timescale 1ns/1ps

module sar_cal_tb;

    localparam realtime PERIOD    = 5000.0;
    localparam int      DONE_EDGE = 10;
    localparam real     LIMIT_US  = 60.0;
    localparam int      PHASES    = 6;

    // release and assertion times of rst_n after a rising edge of clk, in ns
    function automatic realtime phase(input int index);
        case (index % PHASES)
            0:       return 1.0;
            1:       return 1250.0;
            2:       return 2499.0;
            3:       return 2501.0;
            4:       return 3750.0;
            default: return 4999.0;
        endcase
    endfunction

    logic       clk   = 1'b0;
    logic       rst_n;
    logic       cmp   = 1'b0;
    logic [7:0] code;
    logic       cal_en;
    logic       rst_req;
    logic       cal_done;

    sar_cal dut (.*);

    // the product's own re-centring cycle
    int recentre;
    initial recentre = dut.RECENTRE_PERIODS;

    always #(PERIOD / 2) clk = ~clk;

    // StrongARM
    // The latch decides at the falling edge of clk on the code set at the previous rising edge.
    logic [255:0] answer;

    always @(negedge clk) cmp <= answer[code];

    // edges and events since the release of rst_n
    int      edges;
    int      done_edge;
    int      done_rises;
    int      en_edge;
    realtime released_at;
    realtime done_at;

    always @(posedge clk) edges++;

    always @(posedge cal_done) begin
        done_rises++;
        if (done_rises == 1) begin
            done_edge = edges;
            done_at   = $realtime;
        end
    end

    always @(negedge cal_en) if (en_edge < 0) en_edge = edges;

    // rst_req after each rising edge, from the edge that ends calibration
    int req_edge;
    int req_wrong;
    int req_first_wrong;

    always @(posedge clk) begin
        #1;
        if (req_edge >= 0 && edges >= req_edge) begin
            if (rst_req !== ((edges < DONE_EDGE) || (edges > DONE_EDGE && (edges - DONE_EDGE) % recentre == recentre - 1))) begin
                req_wrong++;
                if (req_first_wrong < 0) req_first_wrong = edges;
            end
        end
    end

    // one search
    int    failures = 0;
    int    checks_failed;
    string notes;

    task automatic fail(input string what);
        checks_failed++;
        notes = {notes, (notes == "") ? ": " : "; ", what};
    endtask

    task automatic after_rise(input realtime delay);
        @(posedge clk);
        #(delay);
    endtask

    task automatic expect_reset(input string when);
        if (code !== 8'b1000_0000 || cal_en !== 1'b1 || rst_req !== 1'b1 || cal_done !== 1'b0)
            fail($sformatf("%s code %b cal_en %b rst_req %b cal_done %b", when, code, cal_en, rst_req, cal_done));
    endtask

    task automatic search(input string run, input int best, input int periods);
        logic [7:0] landed;
        real        time_us;

        rst_n       = 1'b1;
        released_at = $realtime;
        edges       = 0;
        done_edge   = -1;
        done_rises  = 0;
        en_edge     = -1;
        req_edge    = 1;
        req_wrong   = 0;
        req_first_wrong = -1;

        repeat (DONE_EDGE + 3) @(posedge clk);
        landed = code;
        repeat (2) @(posedge clk);
        #1;

        if (landed !== best[7:0])
            fail($sformatf("%s lands on %0d, the model on %0d", run, landed, best));
        if (code !== landed)
            fail($sformatf("%s code moves from %0d to %0d after cal_done", run, landed, code));
        if (done_edge != DONE_EDGE)
            fail($sformatf("%s cal_done rises on edge %0d, not %0d", run, done_edge, DONE_EDGE));
        if (done_rises != 1)
            fail($sformatf("%s cal_done rises %0d times", run, done_rises));
        if (en_edge != DONE_EDGE)
            fail($sformatf("%s cal_en falls on edge %0d, not %0d", run, en_edge, DONE_EDGE));
        if (cal_done !== 1'b1 || cal_en !== 1'b0)
            fail($sformatf("%s ends with cal_done %b and cal_en %b", run, cal_done, cal_en));

        // the re-centring periods, over as many periods as the run asks
        repeat (periods) @(posedge clk);
        #2;
        req_edge = -1;
        if (req_wrong > 0)
            fail($sformatf("%s rst_req wrong after %0d edges, first after edge %0d", run, req_wrong, req_first_wrong));

        time_us = done_edge * PERIOD / 1000.0;
        if (done_edge < 0 || time_us > LIMIT_US)
            fail($sformatf("%s calibration takes %0d edges, %.1f us", run, done_edge, time_us));
        if (done_edge >= 0 && (done_at - released_at) / 1000.0 > LIMIT_US)
            fail($sformatf("%s cal_done %.3f us after release", run, (done_at - released_at) / 1000.0));
    endtask

    // one case: a search from reset, then a second one after rst_n is asserted again
    task automatic run_case(input int index, input int best);
        realtime first, again, second;

        first  = phase(index);
        again  = phase(index + 2);
        second = phase(index + 4);
        checks_failed = 0;
        notes = "";

        rst_n = 1'b0;
        #1;
        expect_reset("in reset");
        after_rise(first);
        expect_reset("before release");
        search($sformatf("release at %.0f ns", first), best, 2 * recentre + 1);

        after_rise(again);
        rst_n = 1'b0;
        #1;
        expect_reset("after a second reset");
        after_rise(second);
        expect_reset("before the second release");
        search($sformatf("second release at %.0f ns", second), best, 0);

        if (checks_failed > 0) begin
            failures += checks_failed;
            $display("FAIL case %0d%s", index, notes);
        end
    endtask

    // cases file
    initial begin
        string path, line, answers;
        real   imbalance, offset, cm_gain;
        int    best, fd, count, declared, read;

        if (!$value$plusargs("cases=%s", path)) path = "tests/cases/sar_cases.txt";
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open the cases file %s", path);

        count = 0;
        declared = -1;
        while ($fgets(line, fd)) begin
            if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
            if (declared >= 0) $fatal(1, "a line after the end line of %s: %s", path, line);
            if ($sscanf(line, "end %d", declared) == 1) continue;

            read = $sscanf(line, "%f %f %f %s %d", imbalance, offset, cm_gain, answers, best);
            if (read != 5 || answers.len() != 256 || best < 0 || best > 255)
                $fatal(1, "garbled case in %s: %s", path, line);
            for (int index = 0; index < 256; index++) begin
                if (answers[index] == "1")      answer[index] = 1'b1;
                else if (answers[index] == "0") answer[index] = 1'b0;
                else $fatal(1, "garbled answers in %s: %s", path, line);
            end

            run_case(count, best);
            count++;
        end
        $fclose(fd);

        if (declared != count || count == 0)
            $fatal(1, "%s holds %0d cases and declares %0d", path, count, declared);
        $display("cases = %0d", count);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
