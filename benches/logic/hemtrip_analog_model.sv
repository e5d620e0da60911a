// Behavioural comparator of the analog side, for the logic's testbench
`timescale 1ns / 1ps

module hemtrip_analog_model #(
    parameter real IREF = 500e-9,
    parameter real CAL_RATIO = 64.0,
    parameter real MIRROR_RATIO = 32.0,
    parameter realtime DELAY = 300.0
) (
    input  logic       foot_on,
    input  logic       iso_on,
    input  logic       cal_on,
    input  logic       bias_en,
    input  logic [4:0] dac_code,
    input  logic [5:0] trim,
    input  real        e_mirror,
    input  real        e_cal,
    input  real        e_dac,
    input  real        offset,
    input  real        hysteresis,
    input  real        domain_current,
    output logic       cmp
);

    real sense_current, copy_current, threshold_current, switch_point;
    logic wants_high, delayed;

    function automatic real trim_scale(logic [5:0] t);
        return 0.75 + t / 128.0;
    endfunction

    always @* begin
        if (cal_on && foot_on) sense_current = CAL_RATIO * IREF * (1.0 + e_cal);
        else if (!foot_on && iso_on) sense_current = domain_current;
        else sense_current = 0.0;
        copy_current = sense_current / (MIRROR_RATIO * (1.0 + e_mirror));
        threshold_current = dac_code * (IREF / 4.0) * trim_scale(trim) * (1.0 + e_dac);
        switch_point = offset + (cmp ? -hysteresis / 2.0 : hysteresis / 2.0);
        wants_high = bias_en && (copy_current - threshold_current > switch_point);
    end

    // Inertial delay, so a decision shorter than it never reaches CMP
    assign #(DELAY) delayed = wants_high;
    assign cmp = bias_en & delayed;

endmodule
