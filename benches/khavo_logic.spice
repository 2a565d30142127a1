*==============================================================================
* khavo_logic.spice  Decoder register co-simulated in Icarus
*==============================================================================

.subckt khavo_logic CLK RST_N D5 D4 D3 D2 D1 D0 T7 T6 T5 T4 T3 T2 T1 B2 B1 B0

* Input bridges
* Both thresholds sit at mid-supply, because a level between them is passed on
* as unknown and Icarus counts 0 to x as a rising edge.
Ainputs [CLK RST_N D5 D4 D3 D2 D1 D0]
+       [clock_bit reset_bit d5_bit d4_bit d3_bit d2_bit d1_bit d0_bit] input_bridge
.model input_bridge adc_bridge
+ in_low     = {vdd/2}
+ in_high    = {vdd/2}
+ rise_delay = 1p
+ fall_delay = 1p

* Register
* Sign-off runs each deck in its own folder and replaces $ROOT in the text, so
* the image is named through $ROOT. Plain ngspice leaves $ROOT unexpanded.
Aregister [clock_bit reset_bit d5_bit d4_bit d3_bit d2_bit d1_bit d0_bit]
+         [t7_bit t6_bit t5_bit t4_bit t3_bit t2_bit t1_bit b2_bit b1_bit b0_bit] register_model
.model register_model d_cosim
+ simulation = "ivlng"
+ sim_args   = ["$ROOT/build/rtl/khavo_decoder_cosim.vvp"]
+ delay      = 0.4n
+ queue_size = 128

* Output bridges
Aoutputs [t7_bit t6_bit t5_bit t4_bit t3_bit t2_bit t1_bit b2_bit b1_bit b0_bit]
+        [T7 T6 T5 T4 T3 T2 T1 B2 B1 B0] output_bridge
.model output_bridge dac_bridge
+ out_low    = 0
+ out_high   = {vdd}
+ out_undef  = {vdd/2}
+ input_load = 1f
+ t_rise     = 50p
+ t_fall     = 50p

.ends khavo_logic
