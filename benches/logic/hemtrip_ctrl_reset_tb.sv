// Reset test of the control logic, on the RTL or on its gate-level netlist
`timescale 1ns / 1ps

module hemtrip_ctrl_reset_tb;

    // 16 control combinations (TEST, BLANK, TRIM_LOAD, CMP) times random data
    localparam int COUNT = 512;
    localparam int INPUT_BITS = 15;
    localparam int OUTPUT_BITS = 17;
    localparam int RESET_COMBINATIONS = 8;
    localparam int HELD_CYCLES = 70;
    localparam int MOVING_CYCLES = 50;
    localparam realtime PERIOD = 1000.0;

    logic clk = 1'b0;
    // Initialised where declared, so that time zero brings no edge that a
    // real power-up would not have
    logic rst_n = 1'b1;
    logic [COUNT*INPUT_BITS-1:0] stimulus = '0;
    wire  [COUNT*OUTPUT_BITS-1:0] response;
    logic [COUNT*OUTPUT_BITS-1:0] unknown = '0;

    always #(PERIOD / 2) clk = ~clk;

    for (genvar i = 0; i < COUNT; i++) begin : instance_of
        wire [INPUT_BITS-1:0] in = stimulus[i*INPUT_BITS +: INPUT_BITS];
        hemtrip_ctrl dut (
            .clk(clk), .rst_n(rst_n),
            .test(in[0]), .blank(in[1]), .trim_load(in[2]), .cmp(in[3]),
            .code(in[8:4]), .trim_i(in[14:9]),
            .foot_on(response[i*OUTPUT_BITS + 0]),
            .iso_on(response[i*OUTPUT_BITS + 1]),
            .cal_on(response[i*OUTPUT_BITS + 2]),
            .bias_en(response[i*OUTPUT_BITS + 3]),
            .cal_done(response[i*OUTPUT_BITS + 4]),
            .sensing(response[i*OUTPUT_BITS + 5]),
            .dac_code(response[i*OUTPUT_BITS + 6 +: 5]),
            .trim(response[i*OUTPUT_BITS + 11 +: 6])
        );
    end

    integer seed = 20260101;

    function automatic logic [INPUT_BITS-1:0] random_inputs();
        return INPUT_BITS'($random(seed));
    endfunction

    // Control bits of the held combination walk through all 16 values
    function automatic logic [INPUT_BITS-1:0] held_inputs(int index);
        logic [INPUT_BITS-1:0] value = random_inputs();
        if (index == 0) return '0;
        if (index == 1) return '1;
        value[3:0] = 4'(index);
        return value;
    endfunction

    task automatic sample();
        for (int bit_index = 0; bit_index < COUNT * OUTPUT_BITS; bit_index++)
            if (response[bit_index] !== 1'b0 && response[bit_index] !== 1'b1) unknown[bit_index] = 1'b1;
    endtask

    logic [INPUT_BITS-1:0] held [COUNT];
    int unknown_count;

    // A quarter of the instances keep their inputs from time zero, so that a flop
    // whose clear sees no edge while RST_N is low stays unknown
    function automatic bit still(int index);
        return (index / 16) % 4 == 2;
    endfunction

    initial begin
        // Flops power up unknown; RST_N is asserted at 1 ns
        for (int i = 0; i < COUNT; i++) begin
            held[i] = held_inputs(i);
            stimulus[i*INPUT_BITS +: INPUT_BITS] = still(i) ? held[i] : random_inputs();
        end
        #1 rst_n = 1'b0;

        // Inputs move while RST_N is held low, a quarter period after each rising edge
        for (int step = 0; step < RESET_COMBINATIONS; step++) begin
            @(posedge clk) #(PERIOD / 4);
            for (int i = 0; i < COUNT; i++)
                if (!still(i))
                    stimulus[i*INPUT_BITS +: INPUT_BITS] = (step == RESET_COMBINATIONS - 1) ? held[i] : random_inputs();
            #(PERIOD / 2) sample();
        end

        // Release between clock edges
        @(posedge clk) #(PERIOD * 0.3) rst_n = 1'b1;
        #1 sample();
        for (int cycle = 0; cycle < HELD_CYCLES; cycle++)
            @(posedge clk) #(PERIOD * 0.75) sample();

        // Then every input moves each cycle
        for (int cycle = 0; cycle < MOVING_CYCLES; cycle++) begin
            @(posedge clk) #(PERIOD * 0.4);
            for (int i = 0; i < COUNT; i++)
                stimulus[i*INPUT_BITS +: INPUT_BITS] = random_inputs();
            #(PERIOD * 0.35) sample();
        end

        unknown_count = 0;
        for (int bit_index = 0; bit_index < COUNT * OUTPUT_BITS; bit_index++)
            if (unknown[bit_index]) begin
                unknown_count++;
                if (unknown_count <= 20)
                    $display("unknown: instance %0d output bit %0d", bit_index / OUTPUT_BITS, bit_index % OUTPUT_BITS);
            end
        $display("instances = %0d", COUNT);
        $display("outputs_checked = %0d", COUNT * OUTPUT_BITS);
        $display("unknown_outputs = %0d", unknown_count);
        $finish;
    end

endmodule
