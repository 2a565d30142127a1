latch_timing: clock insertion, segment buffer delay, master setup and hold
*==============================================================================
* latch_timing.sp  Clock insertion, segment buffer and master latch timing
*==============================================================================

.include ip/khavo_latch.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* T10 edges: the first at ta, the second at tb, each a ramp of the given
* length, starting from level first (0 low, 1 high)
.param ta=20n tb=30n ramp=50p first=0

*------------------------------------------------------------------------------
* Supply and clock, 50% points at 1 ns + n * 2 ns
*------------------------------------------------------------------------------

VDD   VDD  0 PWL(0 0 0.5n {vdd})
VCLK  CLKS 0 PULSE(0 {vdd} 0.975n 50p 50p 0.95n 2n)
RCLK  CLKS CLK 50

*------------------------------------------------------------------------------
* Clock tree, the core's cells and wire estimates
*------------------------------------------------------------------------------

XCKROOT CLK  VSS VSS VDD VDD CKR sky130_fd_sc_hd__clkbuf_4
XCKTREE CKR  VSS VSS VDD VDD CK  sky130_fd_sc_hd__clkbuf_16
XCKTAP  CKR  VSS VSS VDD VDD CKL sky130_fd_sc_hd__clkbuf_2
CWCKR   CKR  VSS 10f
CWCK    CK   VSS 60f
CWCKL   CKL  VSS 15f
VSS     VSS  0   0

* Estimated load of the register's clock pin, as in the crossing bench
CCKL    CKL  0   5f

*------------------------------------------------------------------------------
* Segment buffers and latches
*------------------------------------------------------------------------------

* Only segment 10 moves. The other nine hold their data low and load CK as
* in the core.
VT10 T10 0 PWL(0 {first*vdd} {ta} {first*vdd} {ta+ramp} {(1-first)*vdd} {tb} {(1-first)*vdd} {tb+ramp} {first*vdd})

XB1  VSS VSS VSS VDD VDD D1  sky130_fd_sc_hd__buf_4
XB2  VSS VSS VSS VDD VDD D2  sky130_fd_sc_hd__buf_4
XB3  VSS VSS VSS VDD VDD D3  sky130_fd_sc_hd__buf_4
XB4  VSS VSS VSS VDD VDD D4  sky130_fd_sc_hd__buf_4
XB5  VSS VSS VSS VDD VDD D5  sky130_fd_sc_hd__buf_4
XB6  VSS VSS VSS VDD VDD D6  sky130_fd_sc_hd__buf_4
XB7  VSS VSS VSS VDD VDD D7  sky130_fd_sc_hd__buf_4
XB8  VSS VSS VSS VDD VDD D8  sky130_fd_sc_hd__buf_4
XB9  VSS VSS VSS VDD VDD D9  sky130_fd_sc_hd__buf_4
XB10 T10 VSS VSS VDD VDD D10 sky130_fd_sc_hd__buf_4

* Buffer to latch wire, as in the core
CWD1  D1  VSS 10f
CWD2  D2  VSS 10f
CWD3  D3  VSS 10f
CWD4  D4  VSS 10f
CWD5  D5  VSS 10f
CWD6  D6  VSS 10f
CWD7  D7  VSS 10f
CWD8  D8  VSS 10f
CWD9  D9  VSS 10f
CWD10 D10 VSS 10f

XL1  D1  CK SWP1  SWN1  VDD VSS khavo_latch
XL2  D2  CK SWP2  SWN2  VDD VSS khavo_latch
XL3  D3  CK SWP3  SWN3  VDD VSS khavo_latch
XL4  D4  CK SWP4  SWN4  VDD VSS khavo_latch
XL5  D5  CK SWP5  SWN5  VDD VSS khavo_latch
XL6  D6  CK SWP6  SWN6  VDD VSS khavo_latch
XL7  D7  CK SWP7  SWN7  VDD VSS khavo_latch
XL8  D8  CK SWP8  SWN8  VDD VSS khavo_latch
XL9  D9  CK SWP9  SWN9  VDD VSS khavo_latch
XL10 D10 CK SWP10 SWN10 VDD VSS khavo_latch

* Drawn data net with its eight switch gates, about 120 fF a side (design
* note Switch driver against the drawn tree). Only segment 10 is measured.
CSWP1  SWP1  VSS 120f
CSWN1  SWN1  VSS 120f
CSWP2  SWP2  VSS 120f
CSWN2  SWN2  VSS 120f
CSWP3  SWP3  VSS 120f
CSWN3  SWN3  VSS 120f
CSWP4  SWP4  VSS 120f
CSWN4  SWN4  VSS 120f
CSWP5  SWP5  VSS 120f
CSWN5  SWN5  VSS 120f
CSWP6  SWP6  VSS 120f
CSWN6  SWN6  VSS 120f
CSWP7  SWP7  VSS 120f
CSWN7  SWN7  VSS 120f
CSWP8  SWP8  VSS 120f
CSWN8  SWN8  VSS 120f
CSWP9  SWP9  VSS 120f
CSWN9  SWN9  VSS 120f
CSWP10 SWP10 VSS 120f
CSWN10 SWN10 VSS 120f

.options reltol=1e-4
.save v(vdd) v(clk) v(ck) v(ckl) v(d10) v(swp10) v(swn10)

.control
set num_threads=1

*------------------------------------------------------------------------------
* Clock insertion, from the CLK pin to CK and CKL
*------------------------------------------------------------------------------

* The edge under test is the third, at 5 ns at the source. T10 stays low.
tran 1p 7.5n 0 2p uic
let half = 0.5 * vecmax(v(vdd))
let low = 0.2 * vecmax(v(vdd))
let high = 0.8 * vecmax(v(vdd))

let clk_rise = 0
let ck_rise = 0
let ckl_rise = 0
let clk_fall = 0
let ck_fall = 0
let ckl_fall = 0
let ckl_low = 0
let ckl_high = 0
meas tran clk_rise when v(clk)=$&half rise=1 td=4.5n
meas tran ck_rise when v(ck)=$&half rise=1 td=4.5n
meas tran ckl_rise when v(ckl)=$&half rise=1 td=4.5n
meas tran clk_fall when v(clk)=$&half fall=1 td=5.5n
meas tran ck_fall when v(ck)=$&half fall=1 td=5.5n
meas tran ckl_fall when v(ckl)=$&half fall=1 td=5.5n
meas tran ckl_low when v(ckl)=$&low rise=1 td=4.5n
meas tran ckl_high when v(ckl)=$&high rise=1 td=4.5n

let ckl_insertion_rise_ps = 1e12 * (ckl_rise - clk_rise)
let ck_insertion_rise_ps = 1e12 * (ck_rise - clk_rise)
let ckl_insertion_fall_ps = 1e12 * (ckl_fall - clk_fall)
let ck_insertion_fall_ps = 1e12 * (ck_fall - clk_fall)
let ck_after_ckl_ps = 1e12 * (ck_rise - ckl_rise)
let ckl_slew_ps = 1e12 * (ckl_high - ckl_low)
echo "ckl_insertion_rise_ps = $&ckl_insertion_rise_ps"
echo "ck_insertion_rise_ps = $&ck_insertion_rise_ps"
echo "ckl_insertion_fall_ps = $&ckl_insertion_fall_ps"
echo "ck_insertion_fall_ps = $&ck_insertion_fall_ps"
echo "ck_after_ckl_ps = $&ck_after_ckl_ps"
echo "ckl_slew_ps = $&ckl_slew_ps"

* Every later run uses this CK edge as its reference.
set edge = "$&ck_rise"

*------------------------------------------------------------------------------
* Setup and hold of buffer and master, searched by bisection
*------------------------------------------------------------------------------

* The setup search moves the T10 edge before the CK edge with the slowest
* edge the decoder may drive (0.25 ns ramp, 0.15 ns from 20% to 80%). The
* hold search sets the data 0.9 ns ahead and moves its return after the CK
* edge, with the board's 50 ps ramp, which gives the fastest buffer. A run
* passes when the output crosses no more than 1 ps later than with the data
* settled long before (setup) or no more than 1 ps away from it (hold), and
* ends the period within 2% of that run's level. Each search's first run is
* that reference, its second the failing end, which must fail.
foreach kind 0 1
  foreach direction 0 1
    if $kind eq 0
      set quantity = setup
      set reference = 0.8e-9
      set fail = -0.3e-9
      set slope = 0.25e-9
      let first_value = $direction
    else
      set quantity = hold
      set reference = 0.5e-9
      set fail = -0.4e-9
      set slope = 0.05e-9
      let first_value = 1 - $direction
    end
    if $direction eq 0
      set sense = rise
    else
      set sense = fall
    end
    set first = "$&first_value"
    set lo = $fail
    set hi = $reference
    set broken = 0
    set trial = 0

    repeat 13
      if $trial eq 0
        set offset = $reference
      else
        if $trial eq 1
          set offset = $fail
        else
          let middle = ($lo + $hi) / 2
          set offset = "$&middle"
        end
      end

      * Edge times, 50% points from the reference CK edge
      if $kind eq 0
        let first_edge = $edge - ($offset) - $slope / 2
        let second_edge = 30e-9
      else
        let first_edge = $edge - 0.9e-9 - $slope / 2
        let second_edge = $edge + ($offset) - $slope / 2
      end
      set ta_text = "$&first_edge"
      set tb_text = "$&second_edge"
      alterparam ta = $ta_text
      alterparam tb = $tb_text
      alterparam ramp = $slope
      alterparam first = $first
      reset
      tran 1p 7.5n 0 2p uic

      let half = 0.5 * vecmax(v(vdd))
      let output = v(swp10) - v(swn10)
      let clock = 0
      meas tran clock when v(ck)=$&half rise=1 td=4.5n

      * The crossing may be missing in a failing run; it then reads 0.
      let search = clock - 0.1e-9
      let crossing = 0
      meas tran crossing when output=0 cross=1 td=$&search
      let from = clock + 1.5e-9
      let to = clock + 1.9e-9
      let level = 0
      meas tran level avg output from=$&from to=$&to

      * Data at the latch pin after the moving edge
      if $kind eq 0
        let moving = $ta_text + $slope / 2
      else
        let moving = $tb_text + $slope / 2
      end
      let data_search = moving - 0.05e-9
      let data = 0
      meas tran data when v(d10)=$&half cross=1 td=$&data_search
      let delay = crossing - clock
      let buffer = data - moving
      if $kind eq 0
        let pin_margin = clock - moving
        let latch_margin = clock - data
      else
        let pin_margin = moving - clock
        let latch_margin = data - clock
      end

      if $trial eq 0
        set reference_delay = "$&delay"
        set reference_level = "$&level"
        set pass = "$&pin_margin"
        set latch = "$&latch_margin"
        let buffer_ps = 1e12 * buffer
        echo "buffer_{$quantity}_{$sense}_ps = $&buffer_ps"
        if crossing le search
          set broken = 1
        end
      else
        let good = (crossing gt search) * (abs(level - ($reference_level)) le (0.02 * abs($reference_level)))
        if $kind eq 0
          let good = good * (delay le ($reference_delay + 1e-12))
        else
          let good = good * (abs(delay - ($reference_delay)) le (1e-12))
        end
        if $trial eq 1
          if good
            set broken = 1
          end
        end
        if good
          set hi = $offset
          set pass = "$&pin_margin"
          set latch = "$&latch_margin"
        else
          set lo = $offset
        end
      end
      let trial_value = $trial + 1
      set trial = "$&trial_value"
    end

    * Figures at the last passing run, from the measured edges
    if $broken eq 0
      let pin_ps = 1e12 * $pass
      let latch_ps = 1e12 * $latch
      echo "{$quantity}_{$sense}_ps = $&pin_ps"
      echo "master_{$quantity}_{$sense}_ps = $&latch_ps"
    else
      echo "latch_timing: the $quantity search for a $sense edge has no failing end"
    end
  end
end
.endc
.end
