module wake_seq (amp_on,
    bias_en,
    clk,
    d180,
    d45,
    d90,
    en,
    ready,
    rst_n,
    phase);
 output amp_on;
 output bias_en;
 input clk;
 output d180;
 output d45;
 output d90;
 input en;
 output ready;
 input rst_n;
 input [2:0] phase;

 wire gclk;
 wire \sync[0] ;
 wire net1;
 wire net2;
 wire net3;

 sky130_fd_sc_hd__dlclkp_1 clock_gate (.GATE(en),
    .GCLK(gclk),
    .CLK(clk));
 sky130_fd_sc_hd__conb_1 \tie$1  (.HI(net1));
 sky130_fd_sc_hd__dfrtp_1 \sync[0]$_DFF_PN0_  (.D(net1),
    .Q(\sync[0] ),
    .RESET_B(rst_n),
    .CLK(gclk));
 sky130_fd_sc_hd__dfrtp_1 \sync[1]$_DFF_PN0_  (.D(\sync[0] ),
    .Q(bias_en),
    .RESET_B(rst_n),
    .CLK(gclk));
 sky130_fd_sc_hd__nand2_1 _1_ (.A(phase[2]),
    .B(phase[1]),
    .Y(net2));
 sky130_fd_sc_hd__inv_1 _2_ (.A(net2),
    .Y(d180));
 sky130_fd_sc_hd__inv_1 _3_ (.A(phase[0]),
    .Y(d45));
 sky130_fd_sc_hd__inv_1 _4_ (.A(phase[1]),
    .Y(d90));
 sky130_fd_sc_hd__inv_8 _5_ (.A(bias_en),
    .Y(net3));
 sky130_fd_sc_hd__inv_1 _6_ (.A(net2),
    .Y(ready));
 assign amp_on = net3;
endmodule
