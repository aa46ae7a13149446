// Small gate-level netlist with a known SPICE answer for the converter
module small_block(clk, reset, data, q, q_bar, ready);
  input clk;
  wire clk;
  input reset;
  wire reset;
  input data;
  wire data;
  output q;
  wire q;
  output q_bar;
  wire q_bar;
  output ready;
  wire ready;
  wire _0_;
  (* keep *)
  wire \stage.mid ;
  wire [1:0] pair;
  /* flop with its reset inverted */
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(reset),
    .Y(_0_)
  );
  sky130_fd_sc_hd__dfrtp_1 \flop.q_reg  (
    .CLK(clk),
    .D(\stage.mid ),
    .Q(q),
    .RESET_B(_0_)
  );
  sky130_fd_sc_hd__nand2_1 _2_ (
    .A(data),
    .B(1'b1),
    .Y(pair[1])
  );
  sky130_fd_sc_hd__inv_1 _3_ (.A(pair[1]), .Y(\stage.mid ));
  sky130_fd_sc_hd__dfrbp_1 _4_ (
    .CLK(clk),
    .D(data),
    .Q(pair[0]),
    .Q_N(),
    .RESET_B(_0_)
  );
  assign q_bar = pair[0];
  assign ready = 1'h1;
endmodule
