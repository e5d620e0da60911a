// Routed logic brought to the armed state in test mode, as the idd testbench
// needs it at its start. flow/logic_state.py reads the dump at the end.
`timescale 1ns / 1ps

module hemtrip_ctrl_armed_tb;

    localparam realtime PERIOD = 1000.0;
    // CLK has just fallen and the clock gate is shut
    localparam realtime END = 25010.0;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic test = 1'b0;
    logic blank = 1'b0;
    logic trim_load = 1'b1;
    wire foot_on, iso_on, cal_on, bias_en, cal_done, sensing;
    wire [4:0] dac_code;
    wire [5:0] trim;

    // Rising edges at 0.5 us and every microsecond after, as in the testbenches
    initial begin
        #(PERIOD / 2);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // Midscale trim loaded after reset, code 8, TEST and then BLANK raised
    initial begin
        #2000 rst_n = 1'b1;
        #3000 trim_load = 1'b0;
        test = 1'b1;
        #15000 blank = 1'b1;
    end

    hemtrip_ctrl dut (
        .clk(clk), .rst_n(rst_n), .test(test), .blank(blank),
        .code(5'd8), .trim_load(trim_load), .trim_i(6'b100000), .cmp(1'b0),
        .foot_on(foot_on), .iso_on(iso_on), .cal_on(cal_on), .bias_en(bias_en),
        .dac_code(dac_code), .trim(trim), .cal_done(cal_done), .sensing(sensing)
    );

    initial begin
        $dumpfile("armed.vcd");
        $dumpvars(0, dut);
        #(END);
        if (!(dut.armed === 1'b1 && cal_done && iso_on && bias_en && foot_on && !sensing && !cal_on && trim == 6'b100000 && dac_code == 5'd8))
            $fatal(1, "the logic is not armed at the end: armed %b cal_done %b iso_on %b bias_en %b foot_on %b sensing %b cal_on %b trim %b code %b",
                   dut.armed, cal_done, iso_on, bias_en, foot_on, sensing, cal_on, trim, dac_code);
        $display("armed at %0.0f ns", $realtime);
        $finish;
    end

endmodule
