* Escli macro in its application circuit

* Bench buffers run from their own supply, so VDD carries the macro alone.
.subckt macro_bench VRES VBUF CLK_SRC PD_SRC ARMED

* supplies
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src VDD 1
Cvdd VDD 0 100p
Vbench VBENCH 0 {vdd}

* clock and power-down through kit buffers
Xclk CLK_SRC 0 0 VBENCH VBENCH CLK sky130_fd_sc_hd__buf_2
Xpd PD_SRC 0 0 VBENCH VBENCH PD sky130_fd_sc_hd__buf_2

* reference and bias
Vref vref_src 0 0.9
Rref vref_src VREF 10k
Ibias VBENCH IBIAS 10n
Cibias IBIAS 0 1p

* inductor to the buffer, with the board's capacitance at LX
Clx LX 0 10p
Lbuck LX lx_r 15m
Rbuck lx_r lx_s 60
Vil lx_s VBUF 0

Xdut VDD 0 VRES LX CLK VREF IBIAS PD ARMED escli_top
Carmed ARMED 0 1p
.ends macro_bench
