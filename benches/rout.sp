* khavo rout bench
*==============================================================================
* rout.sp  Unit-cell output resistance at a 1.5 V output
*==============================================================================

.include ip/khavo_bias.spice
.include ip/khavo_unit.spice
.include ip/khavo_latch.spice
.include benches/khavo_unit_loads.spice

*------------------------------------------------------------------------------
* Supply and reference
*------------------------------------------------------------------------------

VSUPPLY  vdd   0    {vdd}
IREF     vdd   iref 100u

*------------------------------------------------------------------------------
* Bias and one cell, SWP on
*------------------------------------------------------------------------------

XBIAS    iref  vbn  vcn  vdd  0                     khavo_bias
XUNIT    vbn   vcn  swp  swn  outp outn 0           khavo_unit

*------------------------------------------------------------------------------
* Switch driver, latch held with SWP high
*------------------------------------------------------------------------------

* The driver sets the off gate's real low level (a diode threshold, about
* 0.79 V at ss_cold). CK is held high, so the slave passes the master's state.
* The master's nodes are held at their rails by sources, because gmin stepping
* left a holding master at mid-rail at ff, -40 C and 1.9 V.
VCK      cks   0    {vdd}
RCK      cks   ck   50
VD       ds    0    0
RD       ds    d    50
XLATCH   d     ck   swp  swn  vdd  0                khavo_latch
VM       xlatch.m   0  0
VMB      xlatch.mb  0  {vdd}

VOUTP    outp  0    1.5 ac 1
VOUTN    outn  0    {vdd}

*------------------------------------------------------------------------------
* Measurement
*------------------------------------------------------------------------------

.control
set num_threads=1
save i(voutp) v(swp) v(swn)

op
let icell = -i(voutp)*1e6
let high_level_v = v(swp)
let low_level_v = v(swn)
echo "icell_ua = $&icell"
echo "high_level_v = $&high_level_v"
echo "low_level_v = $&low_level_v"

* Small-signal current at 1 kHz, where every capacitance is negligible
ac lin 1 1k 1k
let rout = 1e-3/mag(i(voutp))
echo "rout_kohm = $&rout"
.endc

.end
