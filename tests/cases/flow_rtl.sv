module counter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] code,  // threshold
    output logic       done
);
endmodule
