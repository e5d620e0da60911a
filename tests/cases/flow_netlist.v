module counter (clk,
    rst_n,
    code,
    done);
 input clk;
 input rst_n;
 input [1:0] code;
 output done;

 wire _000_;
 wire \state[0] ;
 wire net4;

 sg13g2_dfrbpq_1 \state[0]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(_000_),
    .Q(\state[0] ),
    .CLK(clk));
 sg13g2_nand2_1 _101_ (.Y(_000_),
    .A(code[1]),
    .B(\state[0] ));
 sg13g2_buf_1 output4 (.A(net4),
    .X(done));
 sg13g2_tiehi _102_ (.L_HI(net4));
 sg13g2_inv_1 clkload0 (.A(clk));
endmodule
