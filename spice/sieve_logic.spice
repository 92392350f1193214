* Calibration logic in co-simulation
.subckt sieve_logic VDD VSS CLK RSTN TRIM_OVR TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5
+ CMP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL POL STROBE_EN DONE SAT

* Receive inputs
* Each pin sees the gate of a minimum kit buffer, as it would at a flop's input.
Xreceive_clk clk_received CLK VDD VSS sg13g2_buf_1
Xreceive_rstn rstn_received RSTN VDD VSS sg13g2_buf_1
Xreceive_override override_received TRIM_OVR VDD VSS sg13g2_buf_1
Xreceive_in5 trim_in5_received TRIM_IN5 VDD VSS sg13g2_buf_1
Xreceive_in4 trim_in4_received TRIM_IN4 VDD VSS sg13g2_buf_1
Xreceive_in3 trim_in3_received TRIM_IN3 VDD VSS sg13g2_buf_1
Xreceive_in2 trim_in2_received TRIM_IN2 VDD VSS sg13g2_buf_1
Xreceive_in1 trim_in1_received TRIM_IN1 VDD VSS sg13g2_buf_1
Xreceive_in0 trim_in0_received TRIM_IN0 VDD VSS sg13g2_buf_1
Xreceive_cmp cmp_received CMP VDD VSS sg13g2_buf_1

* Convert to logic
* A single threshold keeps an edge from passing through an unknown state,
* which Verilog would take as a second clock edge (0 to x, then x to 1).
Areceive [clk_received rstn_received override_received trim_in5_received trim_in4_received
+ trim_in3_received trim_in2_received trim_in1_received trim_in0_received cmp_received]
+ [clk_logic rstn_logic override_logic trim_in5_logic trim_in4_logic trim_in3_logic
+ trim_in2_logic trim_in1_logic trim_in0_logic cmp_logic] sieve_receiver
.model sieve_receiver adc_bridge (in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)

* Run the search
* Vector order follows the module's ports, each bus most significant bit first.
* The delay stands for the clock-to-output time of the kit's flops.
* The sign-off tool writes the project's root in place of $ROOT. A missing file is
* no error to ngspice: the outputs then stay low and DONE never rises.
Asearch [clk_logic rstn_logic override_logic trim_in5_logic trim_in4_logic trim_in3_logic
+ trim_in2_logic trim_in1_logic trim_in0_logic cmp_logic]
+ [trim5_logic trim4_logic trim3_logic trim2_logic trim1_logic trim0_logic cal_logic pol_logic
+ strobe_logic done_logic sat_logic] sieve_search
.model sieve_search d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sieve_cal.vvp"] delay=300p

* Convert to analog
* Outputs stay unknown until the first clock edge with RSTN low, because
* Icarus misses a reset that is already low at time zero. They are driven low
* meanwhile, so the buffers and the blocks behind them start from a defined state.
* The bridge levels are fixed at 1.2 V, and the kit buffers restore the rail
* at 1.14 and 1.26 V.
Adrive [trim5_logic trim4_logic trim3_logic trim2_logic trim1_logic trim0_logic cal_logic
+ pol_logic strobe_logic done_logic sat_logic]
+ [trim5_driven trim4_driven trim3_driven trim2_driven trim1_driven trim0_driven cal_driven
+ pol_driven strobe_driven done_driven sat_driven] sieve_driver
.model sieve_driver dac_bridge (out_low=0 out_high=1.2 out_undef=0 input_load=2f t_rise=50p
+ t_fall=50p)

* Drive outputs
* buf_4 gives a 0.09 ns edge (10-90 %) into 50 fF at typical, where buf_2
* gives 0.16 ns, too near 0.2 ns for the slow corner.
Xdrive_trim5 TRIM5 trim5_driven VDD VSS sg13g2_buf_4
Xdrive_trim4 TRIM4 trim4_driven VDD VSS sg13g2_buf_4
Xdrive_trim3 TRIM3 trim3_driven VDD VSS sg13g2_buf_4
Xdrive_trim2 TRIM2 trim2_driven VDD VSS sg13g2_buf_4
Xdrive_trim1 TRIM1 trim1_driven VDD VSS sg13g2_buf_4
Xdrive_trim0 TRIM0 trim0_driven VDD VSS sg13g2_buf_4
Xdrive_cal CAL cal_driven VDD VSS sg13g2_buf_4
Xdrive_pol POL pol_driven VDD VSS sg13g2_buf_4
Xdrive_strobe STROBE_EN strobe_driven VDD VSS sg13g2_buf_4
Xdrive_done DONE done_driven VDD VSS sg13g2_buf_4
Xdrive_sat SAT sat_driven VDD VSS sg13g2_buf_4
.ends sieve_logic
