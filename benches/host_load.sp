* host capture flops
xcap0  clk q0  0 0 vdd_host vdd_host held0  sky130_fd_sc_hd__dfxtp_1
xcap1  clk q1  0 0 vdd_host vdd_host held1  sky130_fd_sc_hd__dfxtp_1
xcap2  clk q2  0 0 vdd_host vdd_host held2  sky130_fd_sc_hd__dfxtp_1
xcap3  clk q3  0 0 vdd_host vdd_host held3  sky130_fd_sc_hd__dfxtp_1
xcap4  clk q4  0 0 vdd_host vdd_host held4  sky130_fd_sc_hd__dfxtp_1
xcap5  clk q5  0 0 vdd_host vdd_host held5  sky130_fd_sc_hd__dfxtp_1
xcap6  clk q6  0 0 vdd_host vdd_host held6  sky130_fd_sc_hd__dfxtp_1
xcap7  clk q7  0 0 vdd_host vdd_host held7  sky130_fd_sc_hd__dfxtp_1
xcap8  clk q8  0 0 vdd_host vdd_host held8  sky130_fd_sc_hd__dfxtp_1
xcap9  clk q9  0 0 vdd_host vdd_host held9  sky130_fd_sc_hd__dfxtp_1
xcap10 clk q10 0 0 vdd_host vdd_host held10 sky130_fd_sc_hd__dfxtp_1
xcap11 clk q11 0 0 vdd_host vdd_host held11 sky130_fd_sc_hd__dfxtp_1
xcap12 clk q12 0 0 vdd_host vdd_host held12 sky130_fd_sc_hd__dfxtp_1
xcap13 clk q13 0 0 vdd_host vdd_host held13 sky130_fd_sc_hd__dfxtp_1
xcap14 clk q14 0 0 vdd_host vdd_host held14 sky130_fd_sc_hd__dfxtp_1
xcap15 clk q15 0 0 vdd_host vdd_host held15 sky130_fd_sc_hd__dfxtp_1

* output wire
cwire0  q0  0 20f
cwire1  q1  0 20f
cwire2  q2  0 20f
cwire3  q3  0 20f
cwire4  q4  0 20f
cwire5  q5  0 20f
cwire6  q6  0 20f
cwire7  q7  0 20f
cwire8  q8  0 20f
cwire9  q9  0 20f
cwire10 q10 0 20f
cwire11 q11 0 20f
cwire12 q12 0 20f
cwire13 q13 0 20f
cwire14 q14 0 20f
cwire15 q15 0 20f
