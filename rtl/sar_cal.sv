// Successive-approximation search for the 8-bit trim code, run once after reset, and the
// re-centring of stage one in normal operation.
// The code starts at mid scale, and from one full clock period after the synchronised reset
// release each rising edge settles one bit, MSB first. A 1 on cmp keeps the bit under trial and
// a 0 clears it, and the next lower bit becomes the new trial. With the eighth decision cal_done
// rises, cal_en falls and the code is held until the next reset.
// rst_req asks the analog side to reset stage one at the end of each period in which it is high;
// the drivers park before the first period after it falls, so that period starts a centred wave.
// It is high through calibration, and then in the last period of every RECENTRE_PERIODS, so that
// Cint alone never holds stage one's charge for longer than that (one parked period in 256 is
// 1.28 ms at 200 kHz).
// range_hi applies the gain range asked for on range_sel. It is low through calibration, and it
// changes only at the edge that ends a period with rst_req high, which falls inside stage one's
// reset. A change of range_sel in normal operation asks for one such period, so the new range also
// starts from a parked period. The period count starts again after every period with rst_req high.

module sar_cal #(
    parameter int RECENTRE_PERIODS = 256
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       range_sel,
    output logic [7:0] code,
    output logic       cal_en,
    output logic       rst_req,
    output logic       range_hi,
    output logic       cal_done
);

    localparam int W = $clog2(RECENTRE_PERIODS);

    // reset synchroniser
    logic [1:0] rst_sync;
    logic       rst_n_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end

    assign rst_n_sync = rst_sync[1];

    // search
    logic [7:0] trial;

    always_ff @(posedge clk or negedge rst_n_sync) begin
        if (!rst_n_sync) begin
            code     <= 8'b1000_0000;
            trial    <= 8'b1000_0000;
            cal_en   <= 1'b1;
            cal_done <= 1'b0;
        end else if (cal_en) begin
            code  <= (cmp ? code : (code & ~trial)) | (trial >> 1);
            trial <= trial >> 1;
            if (trial[0]) begin
                cal_en   <= 1'b0;
                cal_done <= 1'b1;
            end
        end
    end

    // range_sel synchroniser
    logic [1:0] range_sync;

    always_ff @(posedge clk or negedge rst_n_sync) begin
        if (!rst_n_sync) range_sync <= 2'b00;
        else             range_sync <= {range_sync[0], range_sel};
    end

    // re-centring and range changes: period counts from the first period after rst_req falls, number 0
    logic [W-1:0] period;
    logic         last_cal;

    assign last_cal = cal_en && trial[0];

    always_ff @(posedge clk or negedge rst_n_sync) begin
        if (!rst_n_sync) begin
            period   <= '0;
            rst_req  <= 1'b1;
            range_hi <= 1'b0;
        end else if (cal_en) begin
            period  <= '0;
            rst_req <= !trial[0];
            if (last_cal) range_hi <= range_sync[1];
        end else if (rst_req) begin
            period   <= '0;
            rst_req  <= 1'b0;
            range_hi <= range_sync[1];
        end else begin
            period  <= period + 1'b1;
            rst_req <= (period == W'(RECENTRE_PERIODS - 2)) || (range_sync[1] != range_hi);
        end
    end

endmodule
