* phase_logic: bitstream and polarity registers, reference mux, chopper drivers and sequencer buffers

.subckt phase_logic vddd vssd rst_n drive_in pol ref0 ref1 q
+ seq_trim_done seq_int_rst seq_rip_rst seq_fast seq_strobe
+ seq_code0 seq_code1 seq_code2 seq_code3 seq_code4 seq_code5 seq_trim_limit
+ drive_out chp chn bitstream trim_done int_rst int_rstb rip_rst rip_rstb fast fastb cmp_clk
+ d0 d1 d2 d3 d4 d5 trim_limit

* registers
xbitreg drive_in q rst_n vssd vssd vddd vddd bit_reg sky130_fd_sc_hd__dfrtp_1
xpolreg drive_in pol rst_n vssd vssd vddd vddd pol_reg sky130_fd_sc_hd__dfrtp_1
xbitout bit_reg vssd vssd vddd vddd bitstream sky130_fd_sc_hd__buf_2
xsel bit_reg pol_reg vssd vssd vddd vddd sel sky130_fd_sc_hd__xor2_1

* Heater drive, chp and chn each pass a select mux, a trim_done mux and the same two
* inverters into the same load, so their delays track over the corners. Only the inverted
* inputs (drive_in for pol high, both references for chn) add one clkinv_2.
* The muxes are the inverting kind, so the slow rise of their series PMOS lands on
* alternate output edges, and the clkinv cells are three to four times wider in PMOS than
* in NMOS. Rising and falling edges then take about the same time, and chp crosses chn
* near the middle of each edge.

* inverted inputs
xdinv drive_in vssd vssd vddd vddd drive_inb sky130_fd_sc_hd__clkinv_2
xr0inv ref0 vssd vssd vddd vddd ref0b sky130_fd_sc_hd__clkinv_2
xr1inv ref1 vssd vssd vddd vddd ref1b sky130_fd_sc_hd__clkinv_2

* polarity and reference select, inverting
xpol drive_in drive_inb pol_reg vssd vssd vddd vddd drive_polb sky130_fd_sc_hd__mux2i_1
xmuxp ref0 ref1 sel vssd vssd vddd vddd demodb sky130_fd_sc_hd__mux2i_1
xmuxn ref0b ref1b sel vssd vssd vddd vddd demod sky130_fd_sc_hd__mux2i_1

* trim_done gates
* A mux with a tied input gates all three paths, so chn can rest high (CH1 crossed until
* trim_done) through the same cell that holds chp and drive_out low.
xdgate vddd drive_polb trim_done vssd vssd vddd vddd drive_gated sky130_fd_sc_hd__mux2i_1
xpgate vddd demodb trim_done vssd vssd vddd vddd chp_gated sky130_fd_sc_hd__mux2i_1
xngate vssd demod trim_done vssd vssd vddd vddd chn_gated sky130_fd_sc_hd__mux2i_1

* final drivers
xdpre drive_gated vssd vssd vddd vddd drive_pre sky130_fd_sc_hd__clkinv_1
xppre chp_gated vssd vssd vddd vddd chp_pre sky130_fd_sc_hd__clkinv_1
xnpre chn_gated vssd vssd vddd vddd chn_pre sky130_fd_sc_hd__clkinv_1
xdrive drive_pre vssd vssd vddd vddd drive_out sky130_fd_sc_hd__clkinv_8
xchp chp_pre vssd vssd vddd vddd chp sky130_fd_sc_hd__clkinv_8
xchn chn_pre vssd vssd vddd vddd chn sky130_fd_sc_hd__clkinv_8
* about 140 fF, so that drive_out with its 50 fF outside load matches a chopper net
* (CH1 and CH3 gates and wire, about 190 fF)
xcdrive drive_out vssd sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2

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
xtl seq_trim_limit vssd vssd vddd vddd trim_limit sky130_fd_sc_hd__buf_2

.ends
