* otp_seq_cosim: the read sequencer (rtl/otp_seq.sv) in ngspice, by XSPICE d_cosim running the
* Icarus build of rtl/otp_seq_cosim.sv (make seq -> build/rtl/otp_seq.vvp), with each output
* through a kit standard cell that stands for the sequencer's output driver.
*
* Needs: .param vdd (every bench defines it; the input threshold and the output swing follow it),
* the kit's sky130_fd_sc_hd cells and device models (the bench or signoff supplies them), and
* the .vvp at $ROOT/build/rtl/otp_seq.vvp. $ROOT is the project's root:
*  - signoff writes it into the deck (also into files that the deck .includes) and links the
*    .vvp into the run's folder, because ngspice lowers the case of a sim_args path;
*  - plain ngspice neither expands $ROOT in sim_args (it reads "$root/...") nor keeps the path's
*    case, so a hand run replaces "$ROOT/build/rtl/otp_seq.vvp" with a link in its own folder
*    (mk/seq.mk, target test-seq, does so). A .param string in sim_args also works in ngspice,
*    but is lowered too and is not linked by signoff, so the path stays literal here.
* Tested with one instance in a deck (the macro has one sequencer).
* At t = 0, until the first output of the logic (the d_cosim delay, 0.3 ns), XSPICE holds every
* output at 0 V; benches start with RST_N low for a few cycles.
*
* Ports: inputs CLK RST_N RD VERIFY A0..A3; outputs A_Q0..A_Q3 WLEN PARK CSEL PRE_N SAE LAT
* RSEL BUSY VALID (the buffers' outputs); supplies VDD VSS.
.subckt otp_seq_cosim CLK RST_N RD VERIFY A0 A1 A2 A3 A_Q0 A_Q1 A_Q2 A_Q3 WLEN PARK CSEL PRE_N
+ SAE LAT RSEL BUSY VALID VDD VSS

* Inputs: one threshold at half the supply, measured from VSS. The flip-flops sample at the clock
* edge itself, so the bridge adds no delay of its own (1 ps, the model's least).
aseq_in [%vd(CLK VSS) %vd(RST_N VSS) %vd(RD VSS) %vd(VERIFY VSS) %vd(A0 VSS) %vd(A1 VSS)
+ %vd(A2 VSS) %vd(A3 VSS)]
+ [d_clk d_rst_n d_rd d_verify d_a0 d_a1 d_a2 d_a3] otp_seq_cosim_in
.model otp_seq_cosim_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12
+ fall_delay=1e-12

* The logic. d_cosim hands each Verilog vector to SPICE most significant bit first:
* din = {a[3:0], verify, rd, rst_n, clk}, dout = {valid, busy, rsel, lat, sae, pre_n, csel,
* park, wlen, a_q[3:0]}. delay = clock to Q of a kit flip-flop: sky130_fd_sc_hd__dfrtp_1 in the
* kit's tt 25 C 1.80 V Liberty, fast clock edge, into a buf_2 (1.7 fF) or a buf_8 (7.0 fF) input:
* 0.29-0.33 ns rising, 0.33-0.36 ns falling; 0.3 ns here, the same for every output.
aseq_logic [d_a3 d_a2 d_a1 d_a0 d_verify d_rd d_rst_n d_clk]
+ [d_valid d_busy d_rsel d_lat d_sae d_pre_n d_csel d_park d_wlen d_a_q3 d_a_q2 d_a_q1 d_a_q0]
+ otp_seq_cosim_vl
.model otp_seq_cosim_vl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/otp_seq.vvp"] delay=3e-10

* Flip-flop outputs: a 100 ps edge (the kit flip-flop's Q slew into its output buffer), rail to
* rail between VSS and vdd; an unknown output sits at mid-rail, where the buffers draw current and
* benches see it. The bridges' own input load is a digital figure only: 1 fF.
aseq_out [d_a_q0 d_a_q1 d_a_q2 d_a_q3 d_wlen d_park d_csel d_pre_n d_sae d_lat d_rsel d_busy
+ d_valid]
+ [%vd(q_a_q0 VSS) %vd(q_a_q1 VSS) %vd(q_a_q2 VSS) %vd(q_a_q3 VSS) %vd(q_wlen VSS)
+ %vd(q_park VSS) %vd(q_csel VSS) %vd(q_pre_n VSS) %vd(q_sae VSS) %vd(q_lat VSS) %vd(q_rsel VSS)
+ %vd(q_busy VSS) %vd(q_valid VSS)] otp_seq_cosim_out
.model otp_seq_cosim_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise=1e-10 t_fall=1e-10

* Output drivers, kit cells as transistors (A VGND VNB VPB VPWR X), bulks at VSS and VDD.
* buf_8: the lines that fan out across the array. PRE_N, SAE and LAT each reach the 16 sense
* amplifiers, CSEL and PARK the 16 column clamps, RSEL the 16 columns' mirror switches; WLEN
* enables the word-line decoder's 16 row gates.
xseq_wlen q_wlen VSS VSS VDD VDD WLEN sky130_fd_sc_hd__buf_8
xseq_park q_park VSS VSS VDD VDD PARK sky130_fd_sc_hd__buf_8
xseq_csel q_csel VSS VSS VDD VDD CSEL sky130_fd_sc_hd__buf_8
xseq_pre_n q_pre_n VSS VSS VDD VDD PRE_N sky130_fd_sc_hd__buf_8
xseq_sae q_sae VSS VSS VDD VDD SAE sky130_fd_sc_hd__buf_8
xseq_lat q_lat VSS VSS VDD VDD LAT sky130_fd_sc_hd__buf_8
xseq_rsel q_rsel VSS VSS VDD VDD RSEL sky130_fd_sc_hd__buf_8
* buf_2: light loads. A_Q0..3 each feed the decoder's predecode gates only; BUSY and VALID leave
* the macro to the chip's logic.
xseq_a_q0 q_a_q0 VSS VSS VDD VDD A_Q0 sky130_fd_sc_hd__buf_2
xseq_a_q1 q_a_q1 VSS VSS VDD VDD A_Q1 sky130_fd_sc_hd__buf_2
xseq_a_q2 q_a_q2 VSS VSS VDD VDD A_Q2 sky130_fd_sc_hd__buf_2
xseq_a_q3 q_a_q3 VSS VSS VDD VDD A_Q3 sky130_fd_sc_hd__buf_2
xseq_busy q_busy VSS VSS VDD VDD BUSY sky130_fd_sc_hd__buf_2
xseq_valid q_valid VSS VSS VDD VDD VALID sky130_fd_sc_hd__buf_2
.ends otp_seq_cosim
