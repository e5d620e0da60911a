// Hemtrip control: calibration, arming and the footer gates.
//
// After each reset the sensor calibrates. The footer carries the domain, the
// calibration source feeds the sense diode, the threshold code is forced to 8
// and a six-bit successive-approximation search sets the trim (or TRIM_I is
// loaded while TRIM_LOAD is high). In test mode the logic arms once the bias has
// settled and BLANK has been seen high, only a BLANK falling edge that finds it
// armed opens the footer, and BLANK rising, TEST falling and RST_N falling close
// it through gates alone. The kit's clock gate stops every flop's clock wherever
// no flop can change, as in normal mode, armed and sensing, and TEST, RST_N,
// TRIM_LOAD and BLANK reopen it at once.
`timescale 1ns / 1ps

module hemtrip_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic       blank,
    input  logic [4:0] code,
    input  logic       trim_load,
    input  logic [5:0] trim_i,
    input  logic       cmp,
    output logic       foot_on,
    output logic       iso_on,
    output logic       cal_on,
    output logic       bias_en,
    output logic [4:0] dac_code,
    output logic [5:0] trim,
    output logic       cal_done,
    output logic       sensing
);

    localparam int SETTLE_CYCLES = 6;
    localparam int BIT_CYCLES = 8;
    // 16 us against 1.5 us of bias settling after EN, the rest for mismatch and extraction
    localparam int BIAS_CYCLES = 16;
    localparam logic [4:0] CAL_CODE = 5'd8;

    // Clock gate. Its enable is true whenever a clock edge could change a
    // flop, so the gated logic steps exactly as with a free-running clock.
    logic gated_clock, clock_enable;
    sg13g2_lgcp_1 clock_gate (.CLK(clk), .GATE(clock_enable), .GCLK(gated_clock));

    // Reset synchroniser
    logic [1:0] reset_sync;
    always_ff @(posedge gated_clock or negedge rst_n)
        if (!rst_n) reset_sync <= '0;
        else reset_sync <= {reset_sync[0], 1'b1};
    wire reset_done = reset_sync[1];

    // TEST synchroniser, cleared at once by TEST low so that a short low
    // pulse between clock edges still disarms
    wire test_clear_n = test & rst_n;
    logic [1:0] test_sync;
    always_ff @(posedge gated_clock or negedge test_clear_n)
        if (!test_clear_n) test_sync <= '0;
        else test_sync <= {test_sync[0], 1'b1};
    wire test_mode = test_sync[1];

    typedef enum logic [1:0] {IDLE, SEARCH, LOAD, DONE} cal_state_t;
    cal_state_t cal_state;
    wire calibrating = cal_state != DONE;

    // BLANK, TRIM_LOAD and comparator synchronisers
    logic [1:0] blank_sync, load_sync, cmp_sync;
    always_ff @(posedge gated_clock or negedge rst_n)
        if (!rst_n) begin
            blank_sync <= '0;
            load_sync  <= '0;
            cmp_sync   <= '0;
        end else begin
            blank_sync <= {blank_sync[0], blank};
            load_sync  <= {load_sync[0], trim_load};
            if (calibrating) cmp_sync <= {cmp_sync[0], cmp};
        end

    // Calibration
    logic [5:0] cycle;
    logic [2:0] bit_index;

    always_ff @(posedge gated_clock or negedge rst_n)
        if (!rst_n) begin
            cal_state <= IDLE;
            cycle     <= '0;
            bit_index <= 3'd5;
            trim      <= 6'b100000;
        end else if (reset_done) begin
            case (cal_state)
                // The reset synchroniser's last cycle counts as the first
                // settling cycle, so CAL_DONE rises by cycle 56
                IDLE: begin
                    if (load_sync[1]) cal_state <= LOAD;
                    else cal_state <= SEARCH;
                    cycle     <= 6'd2;
                end

                SEARCH: begin
                    cycle <= cycle + 6'd1;
                    if (cycle == 6'(SETTLE_CYCLES + BIT_CYCLES - 1)) begin
                        cycle <= 6'(SETTLE_CYCLES);
                        // Comparator high: copy above threshold, keep the bit
                        trim[bit_index] <= cmp_sync[1];
                        if (bit_index == 3'd0) cal_state <= DONE;
                        else begin
                            trim[bit_index - 3'd1] <= 1'b1;
                            bit_index <= bit_index - 3'd1;
                        end
                    end
                end

                // TRIM_I is taken without a synchroniser, so a tester that
                // steps it must change it away from the rising clock edge, or
                // one cycle may load a mixed code
                LOAD: begin
                    trim <= trim_i;
                    if (!load_sync[1]) cal_state <= DONE;
                end

                default: ;
            endcase
        end

    assign cal_done = cal_state == DONE;

    // Arming, held at reset whenever TEST is low
    logic [3:0] bias_count;
    logic       bias_ready, blank_seen;
    always_ff @(posedge gated_clock or negedge test_mode)
        if (!test_mode) begin
            bias_count <= '0;
            bias_ready <= 1'b0;
            blank_seen <= 1'b0;
        end else if (cal_done) begin
            if (!bias_ready) begin
                bias_count <= bias_count + 4'd1;
                bias_ready <= bias_count == 4'(BIAS_CYCLES - 1);
            end else if (blank_sync[1]) blank_seen <= 1'b1;
        end
    wire armed = blank_seen;

    // Raw TEST, TRIM_LOAD and BLANK open the gate within the clock's low
    // phase, and RST_N does so by clearing the reset synchroniser. An input
    // that moves at the rising edge may give a short gated pulse, which only
    // the first stage of its synchroniser takes, since every other flop's
    // input equals its output whenever the enable is false.
    assign clock_enable = !reset_done | calibrating
                        | (test & !test_mode)
                        | (test_mode & (!bias_ready | (blank_sync[1] & !blank_seen)))
                        | (blank ^ blank_sync[0]) | (blank_sync[0] ^ blank_sync[1])
                        | (trim_load ^ load_sync[0]) | (load_sync[0] ^ load_sync[1]);

    // Sensing starts only at a BLANK falling edge that finds the logic armed.
    // A fall that races the arming edge may or may not start it, and SENSING
    // tells the tester which.
    logic sense_edge;
    always_ff @(negedge blank or negedge test_clear_n)
        if (!test_clear_n) sense_edge <= 1'b0;
        else sense_edge <= armed;

    // Footer gates, closed by BLANK, TEST or RST_N alone. ARMED is in the gate
    // as well because RST_N asserted while TEST is already low gives
    // test_clear_n no edge, so in simulation sense_edge keeps its power-up X
    // until the next BLANK fall. ARMED is known from the first clock in reset
    // and is high whenever sense_edge is.
    assign sensing  = sense_edge & armed & ~blank & test & rst_n;
    assign foot_on  = ~sensing;
    assign iso_on   = test_mode & cal_done;
    assign cal_on   = reset_done & calibrating;
    assign bias_en  = (reset_done & calibrating) | (test_mode & cal_done);
    assign dac_code = calibrating ? CAL_CODE : code;

endmodule
