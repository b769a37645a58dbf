// Successive-approximation search for the 8-bit trim code, run once after reset.
// The code starts at mid scale, and from one full clock period after the synchronised reset
// release each rising edge settles one bit, MSB first. A 1 on cmp keeps the bit under trial and
// a 0 clears it, and the next lower bit becomes the new trial. With the eighth decision cal_done
// rises, cal_en falls and the code is held until the next reset.

module sar_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [7:0] code,
    output logic       cal_en,
    output logic       cal_done
);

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

endmodule
