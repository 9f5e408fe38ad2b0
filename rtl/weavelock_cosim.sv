// d_cosim top: one input and one output vector, because vlnggen reorders named ports.
// In a d_cosim bracket list the first node is the most significant bit, so the deck lists
// [clk rst_n cal_preset cal_band5..0 cal_fine9..0 bb_up qfd_up qfd_dn] and
// [band5..0 fine9..0 m1 m0 lock lol search_fail] in exactly this order.

`timescale 1ns / 1ps

module weavelock_cosim (
    input  logic [21:0] in_vec,
    output logic [20:0] out_vec
);

    logic [15:0] reg_rdata;

    // Typical 5.0 GHz band step: 205 fine LSB from band 37 fine 433 down to band 36, both measured bands
    // of tests/cases/model_params_typical.json (make logic-cases, schematic, typical corner).
    localparam logic [9:0] BAND_STEP_TYPICAL = 10'd205;

    // Register port tied off, the straps set every code
    weavelock_logic core (
        .clk           (in_vec[21]),
        .rst_n         (in_vec[20]),
        .cal_preset    (in_vec[19]),
        .cal_band      (in_vec[18:13]),
        .cal_fine      (in_vec[12:3]),
        .cal_band_step (BAND_STEP_TYPICAL),
        .bb_up         (in_vec[2]),
        .qfd_up        (in_vec[1]),
        .qfd_dn        (in_vec[0]),
        .reg_addr      (3'd0),
        .reg_wdata     (16'd0),
        .reg_we        (1'b0),
        .reg_rdata     (reg_rdata),
        .band          (out_vec[20:15]),
        .fine          (out_vec[14:5]),
        .m             (out_vec[4:3]),
        .lock          (out_vec[2]),
        .lol           (out_vec[1]),
        .search_fail   (out_vec[0])
    );

endmodule
