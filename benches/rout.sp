* khavo rout bench
*==============================================================================
* rout.sp  Unit-cell output resistance at a 1.5 V output
*==============================================================================

.include ip/khavo_bias.spice
.include ip/khavo_unit.spice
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

* driver levels, 0.6 V stands in for the low level
VSWP     swp   0    {vdd}
VSWN     swn   0    0.6

VOUTP    outp  0    1.5 ac 1
VOUTN    outn  0    {vdd}

*------------------------------------------------------------------------------
* Measurement
*------------------------------------------------------------------------------

.control
set num_threads=1
save i(voutp)

op
let icell = -i(voutp)*1e6
echo "icell_ua = $&icell"

* Small-signal current at 1 kHz, where every capacitance is negligible
ac lin 1 1k 1k
let rout = 1e-3/mag(i(voutp))
echo "rout_kohm = $&rout"
.endc

.end
