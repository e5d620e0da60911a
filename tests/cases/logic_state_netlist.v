module counter (clk,
    rst_n,
    blank,
    done);
 input clk;
 input rst_n;
 input blank;
 output done;

 wire _000_;
 wire gated;
 wire \state[0] ;
 wire edge_seen;

 sg13g2_lgcp_1 clock_gate (.GATE(_000_),
    .CLK(clk),
    .GCLK(gated));
 sg13g2_dfrbpq_1 \state[0]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(_000_),
    .Q(\state[0] ),
    .CLK(gated));
 sg13g2_dfrbpq_1 \edge_seen$_DFF_NN0_  (.RESET_B(rst_n),
    .D(\state[0] ),
    .Q(edge_seen),
    .CLK(blank));
 sg13g2_nand2_1 _101_ (.Y(_000_),
    .A(edge_seen),
    .B(\state[0] ));
 sg13g2_buf_1 output4 (.A(edge_seen),
    .X(done));
endmodule
