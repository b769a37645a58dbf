// sar_cal with packed ports for the ngspice d_cosim bridge
`timescale 1ns/1ps

module sar_cal_cosim (
    input  [3:0]  in_vec,
    output [11:0] out_vec
);

    // The adc_bridge reports an unknown level while an input is between its two thresholds, and
    // 0->x->1 would be two rising clock edges. Only a definite 1 counts as high.
    wire clk       = (in_vec[3] === 1'b1);
    wire rst_n     = (in_vec[2] === 1'b1);
    wire cmp       = (in_vec[1] === 1'b1);
    wire range_sel = (in_vec[0] === 1'b1);

    wire [7:0] code;
    wire       cal_en;
    wire       rst_req;
    wire       range_hi;
    wire       cal_done;

    sar_cal dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .cmp       (cmp),
        .range_sel (range_sel),
        .code      (code),
        .cal_en    (cal_en),
        .rst_req   (rst_req),
        .range_hi  (range_hi),
        .cal_done  (cal_done)
    );

    assign out_vec = {code, cal_en, rst_req, range_hi, cal_done};

endmodule
