.subckt cavpa_cal CLK RSTN CMP B4 B3 B2 B1 B0 DONE VDDC VSS

* INPUT LOADS
XCW_clk CLK VSS cparasitic c=50f      $ 12 flop clock pins (2.8 fF each) and 100 um of clock route
XCW_rstn RSTN VSS cparasitic c=15f    $ two synchronizer reset pins and 60 um of route
XCW_cmp CMP VSS cparasitic c=20f      $ next-code gates and 80 um of route from the comparator

* INPUT BRIDGES
* Between the thresholds the bridge reads unknown, which the two-state Verilator
* model ignores, so each input has a hysteresis of 20% of the supply.
Ain [CLK RSTN CMP] [clk_d rstn_d cmp_d] cal_input
.model cal_input adc_bridge (in_low={0.4*vcore} in_high={0.6*vcore}
+ rise_delay=10p fall_delay=10p)

* SAR LOGIC
* The output delay stands for the clock-to-output time of a kit flop (0.25 ns
* typical, 0.39 ns slow). Only one cavpa_cal may be placed in a deck, because
* d_cosim instances of one shared object share its static state and a second
* instance crashes ngspice.
Asar [clk_d rstn_d cmp_d] [done_d b4_d b3_d b2_d b1_d b0_d] cal_sar
.model cal_sar d_cosim (simulation="$ROOT/build/rtl/cavpa_sar.so" delay=300p)

* OUTPUT BRIDGES
Aout [done_d b4_d b3_d b2_d b1_d b0_d] [done_a b4_a b3_a b2_a b1_a b0_a] cal_output
.model cal_output dac_bridge (out_low=0 out_high={vcore} out_undef={0.5*vcore}
+ input_load=0 t_rise=100p t_fall=100p)

* OUTPUT BUFFERS
Xbuf_done DONE done_a VDDC VSS sg13g2_buf_2    $ 30 fF of route and pin in about 100 ps
Xbuf_b4 B4 b4_a VDDC VSS sg13g2_buf_2          $ DAC switch gates and route in about 100 ps
Xbuf_b3 B3 b3_a VDDC VSS sg13g2_buf_2          $ DAC switch gates and route in about 100 ps
Xbuf_b2 B2 b2_a VDDC VSS sg13g2_buf_2          $ DAC switch gates and route in about 100 ps
Xbuf_b1 B1 b1_a VDDC VSS sg13g2_buf_2          $ DAC switch gates and route in about 100 ps
Xbuf_b0 B0 b0_a VDDC VSS sg13g2_buf_2          $ DAC switch gates and route in about 100 ps

* OUTPUT ROUTES
XCW_done DONE VSS cparasitic c=15f    $ DONE route to the cavpa port, about 80 um
XCW_b4 B4 VSS cparasitic c=15f        $ B4 route to the bias DAC, about 80 um
XCW_b3 B3 VSS cparasitic c=15f        $ B3 route to the bias DAC, about 80 um
XCW_b2 B2 VSS cparasitic c=15f        $ B2 route to the bias DAC, about 80 um
XCW_b1 B1 VSS cparasitic c=15f        $ B1 route to the bias DAC, about 80 um
XCW_b0 B0 VSS cparasitic c=15f        $ B0 route to the bias DAC, about 80 um

.ends cavpa_cal
