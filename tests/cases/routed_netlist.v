module window_counter (clk,
    d,
    q,
    count);
 input clk;
 input d;
 output q;
 output [1:0] count;

 wire clknet_0_clk;
 wire \ones[1] ;
 wire net1;

 sg13g2_buf_4 clkbuf_0_clk (.X(clknet_0_clk),
    .A(clk));
 sg13g2_inv_1 \_136__32  (.Y(net1),
    .A(clknet_0_clk));
 sg13g2_dfrbpq_1 \ones[1]$_DFF_  (.RESET_B(d),
    .D(\ones[1] ),
    .Q(q),
    .CLK(net1));
 sg13g2_inv_1 _140_ (.Y(\ones[1] ),
    .A(q));
 sg13g2_buf_1 output1 (.A(q),
    .X(count[0]));
 sg13g2_buf_1 output2 (.A(\ones[1] ),
    .X(count[1]));
 sg13g2_antennanp ANTENNA_1 (.A(d));
 sg13g2_decap_4 DECAP_0 ();
 sg13g2_fill_2 FILLER_0_0 ();
 sg13g2_fill_1 FILLER_0_2 ();
endmodule
