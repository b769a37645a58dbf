// Self-checking testbench of sar_cal against the model's calibration equation and the RANGE sequence
`timescale 1ns/1ps

// rst_req and range_hi of one sar_cal against the intended sequence, after every rising edge
module sar_cal_watch #(
    parameter int CYCLE     = 256,
    parameter int DONE_EDGE = 10
) (
    input logic clk,
    input logic rst_n,
    input logic range_sel,
    input logic rst_req,
    input logic range_hi
);

    int    wrong = 0;
    string first = "";
    bit    steady = 1'b0;
    string parks = "";
    string moves = "";

    task automatic note(input string what);
        wrong++;
        if (first == "") first = $sformatf("%s at %.0f ns", what, $realtime);
    endtask

    // intended sequence, from range_sel two edges back
    int         edges = 0;
    int         period;
    logic [1:0] seen;
    logic       want_req;
    logic       want_hi;
    logic       req_before;
    logic       hi_before;
    realtime    rose_at = -1.0;

    always @(negedge rst_n) begin
        edges    = 0;
        want_req = 1'b1;
        want_hi  = 1'b0;
        #1;
        if (rst_req !== 1'b1 || range_hi !== 1'b0)
            note($sformatf("rst_req %b range_hi %b in reset", rst_req, range_hi));
    end

    always @(posedge clk) begin
        logic synced;

        rose_at    = $realtime;
        req_before = rst_req;
        hi_before  = range_hi;
        synced     = seen[1];
        seen       = {seen[0], range_sel};

        if (rst_n === 1'b1) begin
            edges++;
            if (edges < DONE_EDGE) begin
                want_req = 1'b1;
                want_hi  = 1'b0;
            end else if (edges == DONE_EDGE || want_req) begin
                want_req = 1'b0;
                want_hi  = synced;
                period   = 0;
            end else begin
                period++;
                want_req = (period == CYCLE - 1) || (synced !== want_hi);
            end
        end

        #1;
        if (rst_n === 1'b1 && edges < DONE_EDGE && range_hi !== 1'b0)
            note($sformatf("range_hi %b in calibration after edge %0d", range_hi, edges));
        else if (edges > DONE_EDGE && req_before === 1'b1 && rst_req !== 1'b0)
            note($sformatf("rst_req high for a second period after edge %0d", edges));
        else if (steady && rst_req !== (edges < DONE_EDGE || (edges > DONE_EDGE && (edges - DONE_EDGE) % CYCLE == CYCLE - 1)))
            note($sformatf("rst_req %b after edge %0d, off the %0d-period cycle", rst_req, edges, CYCLE));
        else if (rst_req !== want_req || range_hi !== want_hi)
            note($sformatf("rst_req %b range_hi %b after edge %0d, intended %b %b", rst_req, range_hi, edges, want_req, want_hi));

        if (rst_n === 1'b1 && edges > DONE_EDGE && rst_req === 1'b1) parks = {parks, $sformatf(" %0d", edges)};
        if (rst_n === 1'b1 && range_hi !== hi_before) moves = {moves, $sformatf(" %0d", edges)};
    end

    // range_hi moves only at an edge that ends a period with rst_req high
    always @(range_hi)
        if (rst_n === 1'b1 && !($realtime == rose_at && req_before === 1'b1))
            note($sformatf("range_hi moves to %b outside an edge that ends a reset period", range_hi));

endmodule

module sar_cal_tb;

    localparam realtime PERIOD      = 5000.0;
    localparam int      DONE_EDGE   = 10;
    localparam real     LIMIT_US    = 60.0;
    localparam int      PHASES      = 6;
    localparam int      CYCLE       = 256;
    localparam int      SHORT_CYCLE = 6;
    localparam int      SCENARIOS   = 10;

    // release and assertion times of rst_n, and times of range_sel's moves, after a rising edge of clk, in ns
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

    logic       clk       = 1'b0;
    logic       rst_n;
    logic       cmp       = 1'b0;
    logic       range_sel = 1'b0;
    logic [7:0] code;
    logic       cal_en;
    logic       rst_req;
    logic       range_hi;
    logic       cal_done;

    sar_cal dut (.*);

    // a cycle that is not a power of two, on the same pins
    logic       short_cmp = 1'b0;
    logic [7:0] short_code;
    logic       short_cal_en;
    logic       short_rst_req;
    logic       short_range_hi;
    logic       short_cal_done;

    sar_cal #(.RECENTRE_PERIODS(SHORT_CYCLE)) short_dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .cmp       (short_cmp),
        .range_sel (range_sel),
        .code      (short_code),
        .cal_en    (short_cal_en),
        .rst_req   (short_rst_req),
        .range_hi  (short_range_hi),
        .cal_done  (short_cal_done)
    );

    sar_cal_watch #(.CYCLE(CYCLE), .DONE_EDGE(DONE_EDGE)) watch (
        .clk(clk), .rst_n(rst_n), .range_sel(range_sel), .rst_req(rst_req), .range_hi(range_hi));

    sar_cal_watch #(.CYCLE(SHORT_CYCLE), .DONE_EDGE(DONE_EDGE)) short_watch (
        .clk(clk), .rst_n(rst_n), .range_sel(range_sel), .rst_req(short_rst_req), .range_hi(short_range_hi));

    always #(PERIOD / 2) clk = ~clk;

    // StrongARM
    // The latch decides at the falling edge of clk on the code set at the previous rising edge.
    logic [255:0] answer;

    always @(negedge clk) begin
        cmp       <= answer[code];
        short_cmp <= answer[short_code];
    end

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

    // RANGE
    // Each case's first run moves range_sel in one of these ways, at the case's phase after the
    // rising edges named, counted from the release. Normal operation starts at edge 10, and the
    // product's first re-centring period follows edge 265.
    function automatic string scenario_name(input int scenario, input int variant);
        case (scenario)
            0:       return "range_sel held low";
            1:       return "range_sel held high";
            2:       return "range_sel toggled through calibration";
            3:       return "range_sel raised after edge 8";
            4:       return "range_sel raised after edge 9";
            5:       return "range_sel raised after edge 100 and lowered after edge 400";
            6:       return "range_sel raised after edge 100 and lowered after edge 101";
            7:       return "range_sel pulsed between edges 100 and 101";
            8:       return $sformatf("range_sel raised after edge 100 and lowered after edge %0d", 102 + variant % 2);
            default: return $sformatf("range_sel raised after edge %0d", 261 + variant % 4);
        endcase
    endfunction

    // range_sel keeps still in normal operation, so the plain cycle holds
    function automatic bit fixed_cycle(input int scenario);
        return scenario <= 2 || scenario == 7;
    endfunction

    // the product's reset periods in normal operation and range_hi's moves, by edge
    function automatic string intended(input int scenario, input int variant);
        case (scenario)
            0, 7:    return "parks 265 521 moves";
            1, 2:    return "parks 265 521 moves 10";
            3:       return "parks 11 267 523 moves 12";
            4:       return "parks 12 268 524 moves 13";
            5:       return "parks 103 359 403 moves 104 404";
            6:       return "parks 103 359 moves";
            8:       return (variant % 2) ? "parks 103 106 362 moves 104 107" : "parks 103 105 361 moves 104 106";
            default:
                case (variant % 4)
                    0:       return "parks 264 520 moves 265";
                    3:       return "parks 265 267 523 moves 268";
                    default: return "parks 265 521 moves 266";
                endcase
        endcase
    endfunction

    task automatic move_range(input int edge_number, input realtime offset, input logic level);
        wait (edges >= edge_number);
        #(offset) range_sel = level;
    endtask

    event    range_start;
    int      range_scenario;
    int      range_variant;
    realtime range_offset;

    always @(range_start) begin
        case (range_scenario)
            2: for (int number = 1; number <= 7; number++) move_range(number, range_offset, number % 2);
            3: move_range(8, range_offset, 1'b1);
            4: move_range(9, range_offset, 1'b1);
            5: begin
                move_range(100, range_offset, 1'b1);
                move_range(400, range_offset, 1'b0);
            end
            6: begin
                move_range(100, range_offset, 1'b1);
                move_range(101, range_offset, 1'b0);
            end
            7: begin
                move_range(100, range_offset, 1'b1);
                #((PERIOD - range_offset) / 2) range_sel = 1'b0;
            end
            8: begin
                move_range(100, range_offset, 1'b1);
                move_range(102 + range_variant % 2, range_offset, 1'b0);
            end
            9: move_range(261 + range_variant % 4, range_offset, 1'b1);
            default: ;
        endcase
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
        if (code !== 8'b1000_0000 || cal_en !== 1'b1 || rst_req !== 1'b1 || range_hi !== 1'b0 || cal_done !== 1'b0)
            fail($sformatf("%s code %b cal_en %b rst_req %b range_hi %b cal_done %b",
                           when, code, cal_en, rst_req, range_hi, cal_done));
    endtask

    task automatic watched(input string run, input string which, inout int wrong, inout string first);
        if (wrong > 0) fail($sformatf("%s %s wrong %0d times, first %s", run, which, wrong, first));
        wrong = 0;
        first = "";
    endtask

    // A scenario's visits take the phases in turn, and its variants change every PHASES visits.
    task automatic search(input string run, input int best, input int periods, input int scenario, input int visit);
        logic [7:0] landed;
        real        time_us;
        string      found;

        rst_n       = 1'b1;
        released_at = $realtime;
        edges       = 0;
        done_edge   = -1;
        done_rises  = 0;
        en_edge     = -1;

        watch.steady       = (scenario < 0) || fixed_cycle(scenario);
        short_watch.steady = watch.steady;
        watch.parks        = "";
        watch.moves        = "";
        if (scenario >= 0) begin
            range_scenario = scenario;
            range_variant  = visit / PHASES;
            range_offset   = phase(visit);
            -> range_start;
        end

        repeat (DONE_EDGE + 3) @(posedge clk);
        landed = code;
        repeat (2) @(posedge clk);
        #1;

        if (landed !== best[7:0])
            fail($sformatf("%s lands on %0d, the model on %0d", run, landed, best));
        if (code !== landed)
            fail($sformatf("%s code moves from %0d to %0d after cal_done", run, landed, code));
        if (short_code !== landed)
            fail($sformatf("%s the %0d-period instance lands on %0d", run, SHORT_CYCLE, short_code));
        if (done_edge != DONE_EDGE)
            fail($sformatf("%s cal_done rises on edge %0d, not %0d", run, done_edge, DONE_EDGE));
        if (done_rises != 1)
            fail($sformatf("%s cal_done rises %0d times", run, done_rises));
        if (en_edge != DONE_EDGE)
            fail($sformatf("%s cal_en falls on edge %0d, not %0d", run, en_edge, DONE_EDGE));
        if (cal_done !== 1'b1 || cal_en !== 1'b0)
            fail($sformatf("%s ends with cal_done %b and cal_en %b", run, cal_done, cal_en));

        // normal operation, over as many periods as the run asks
        repeat (periods) @(posedge clk);
        #2;
        watched(run, "rst_req or range_hi", watch.wrong, watch.first);
        watched(run, $sformatf("the %0d-period instance's rst_req or range_hi", SHORT_CYCLE), short_watch.wrong, short_watch.first);
        if (scenario >= 0) begin
            found = {"parks", watch.parks, " moves", watch.moves};
            if (found != intended(scenario, visit / PHASES))
                fail($sformatf("%s with %s: %s, intended %s", run, scenario_name(scenario, visit / PHASES), found,
                               intended(scenario, visit / PHASES)));
        end

        time_us = done_edge * PERIOD / 1000.0;
        if (done_edge < 0 || time_us > LIMIT_US)
            fail($sformatf("%s calibration takes %0d edges, %.1f us", run, done_edge, time_us));
        if (done_edge >= 0 && (done_at - released_at) / 1000.0 > LIMIT_US)
            fail($sformatf("%s cal_done %.3f us after release", run, (done_at - released_at) / 1000.0));
    endtask

    // one case: a search from reset with range_sel's moves, then a second one after rst_n is asserted again
    task automatic run_case(input int index, input int best);
        realtime first, again, second;
        int      scenario;

        first    = phase(index);
        again    = phase(index + 2);
        second   = phase(index + 4);
        scenario = index % SCENARIOS;
        checks_failed = 0;
        notes = "";

        range_sel = (scenario == 1);
        rst_n = 1'b0;
        #1;
        expect_reset("in reset");
        after_rise(first);
        expect_reset("before release");
        search($sformatf("release at %.0f ns", first), best, 2 * CYCLE + 1, scenario, index / SCENARIOS);

        after_rise(again);
        rst_n = 1'b0;
        #1;
        expect_reset("after a second reset");
        after_rise(second);
        expect_reset("before the second release");
        search($sformatf("second release at %.0f ns", second), best, 0, -1, 0);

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

        // anything the watches saw after the last run
        #1;
        if (watch.wrong + short_watch.wrong > 0) begin
            failures += watch.wrong + short_watch.wrong;
            $display("FAIL after the last case: %s %s", watch.first, short_watch.first);
        end

        if (declared != count || count == 0)
            $fatal(1, "%s holds %0d cases and declares %0d", path, count, declared);
        $display("cases = %0d", count);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
