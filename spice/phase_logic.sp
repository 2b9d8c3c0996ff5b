* phase_logic: bitstream and polarity registers, reference mux, chopper drivers and sequencer buffers

.subckt phase_logic vddd vssd rst_n drive_in pol ref0 ref1 q
+ seq_trim_done seq_int_rst seq_rip_rst seq_fast seq_strobe
+ seq_code0 seq_code1 seq_code2 seq_code3 seq_code4 seq_code5
+ drive_out chp chn bitstream trim_done int_rst int_rstb rip_rst rip_rstb fast fastb cmp_clk
+ d0 d1 d2 d3 d4 d5

* registers
xbitreg drive_in q rst_n vssd vssd vddd vddd bit_reg sky130_fd_sc_hd__dfrtp_1
xpolreg drive_in pol rst_n vssd vssd vddd vddd pol_reg sky130_fd_sc_hd__dfrtp_1
xbitout bit_reg vssd vssd vddd vddd bitstream sky130_fd_sc_hd__buf_2

* reference select
xsel bit_reg pol_reg vssd vssd vddd vddd sel sky130_fd_sc_hd__xor2_1
xmux ref0 ref1 sel vssd vssd vddd vddd demod sky130_fd_sc_hd__mux2_1

* chopper drivers
* chp goes through a mux, a NAND and an inverter, like drive_out, to keep the two edges aligned.
* chn takes a clock buffer from the same NAND, which lags chp by about 100 ps.
xgate demod trim_done vssd vssd vddd vddd chop_b sky130_fd_sc_hd__nand2_4
xchp chop_b vssd vssd vddd vddd chp sky130_fd_sc_hd__clkinv_8
xchn chop_b vssd vssd vddd vddd chn sky130_fd_sc_hd__clkbuf_8

* heater drive
* The polarity is applied with the same mux cell as the reference select, because an XOR has
* other edge delays and put the falling-edge skew over 100 ps.
xdinv drive_in vssd vssd vddd vddd drive_inb sky130_fd_sc_hd__clkinv_1
xpol drive_in drive_inb pol_reg vssd vssd vddd vddd drive_pol sky130_fd_sc_hd__mux2_1
xdgate drive_pol trim_done vssd vssd vddd vddd drive_b sky130_fd_sc_hd__nand2_4
xdrive drive_b vssd vssd vddd vddd drive_out sky130_fd_sc_hd__clkinv_2

* sequencer buffers
xtd seq_trim_done vssd vssd vddd vddd trim_done sky130_fd_sc_hd__buf_2
xir seq_int_rst vssd vssd vddd vddd int_rst sky130_fd_sc_hd__buf_2
xirb seq_int_rst vssd vssd vddd vddd int_rstb sky130_fd_sc_hd__inv_2
xrr seq_rip_rst vssd vssd vddd vddd rip_rst sky130_fd_sc_hd__buf_2
xrrb seq_rip_rst vssd vssd vddd vddd rip_rstb sky130_fd_sc_hd__inv_2
xfa seq_fast vssd vssd vddd vddd fast sky130_fd_sc_hd__buf_2
xfab seq_fast vssd vssd vddd vddd fastb sky130_fd_sc_hd__inv_2
xst seq_strobe vssd vssd vddd vddd cmp_clk sky130_fd_sc_hd__buf_2
xd0 seq_code0 vssd vssd vddd vddd d0 sky130_fd_sc_hd__buf_1
xd1 seq_code1 vssd vssd vddd vddd d1 sky130_fd_sc_hd__buf_1
xd2 seq_code2 vssd vssd vddd vddd d2 sky130_fd_sc_hd__buf_1
xd3 seq_code3 vssd vssd vddd vddd d3 sky130_fd_sc_hd__buf_1
xd4 seq_code4 vssd vssd vddd vddd d4 sky130_fd_sc_hd__buf_1
xd5 seq_code5 vssd vssd vddd vddd d5 sky130_fd_sc_hd__buf_1

.ends
