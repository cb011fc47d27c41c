* munas_comparator bench, input-referred offset by bisection
*=============================================================================
* mismatch_comparator.sp  Comparator offset under mismatch
*=============================================================================
* benches/mismatch.py runs this deck with the models and cells of one
* mismatch sample. Every trial is its own transient from an operating point
* with the clock low, so no decision carries charge into the next. The span
* is searched from both ends and then halved 15 times, which leaves a
* bracket of 12 uV. Each trial prints "trial <inp - inn> <cmp> <split>",
* where split is |latp - latn| at the read instant, and the script takes
* the offset from those lines.

.param span   = 0.2
.csparam vsupply = {vdd}
.csparam vspan   = {span}

*-----------------------------------------------------------------------------
* supplies and reference
*-----------------------------------------------------------------------------
Vdd    vdd       0         {vdd}
Vss    vss       0         0
Vref   vref_src  0         {vref}
Rref   vref      vref_src  10

*-----------------------------------------------------------------------------
* top plate at vref plus the trial level
*-----------------------------------------------------------------------------
* The 100 MOhm source leaves the CDAC-sized plate floating over the trial,
* so the kickback stays on it as it does in a conversion.
Vtrial inp_src   vref_src  0
Rinp   inp       inp_src   100Meg
XCtop  inp       vss sky130_fd_pr__cap_mim_m3_1 W=65 L=65 MF=1 m=1

*-----------------------------------------------------------------------------
* clock, low for 2 ns and then high, through a kit buffer
*-----------------------------------------------------------------------------
Vclk   clk_src   0         pwl(0 0 2n 0 2.2n {vdd})
xbclk  clk_src   vss vss vdd vdd clk      sky130_fd_sc_hd__buf_2

*-----------------------------------------------------------------------------
* comparator and one logic input as its load
*-----------------------------------------------------------------------------
xcmp   vdd vss inp vref clk cmp  munas_comparator
xload  cmp vss vss vdd vdd cmp_load  sky130_fd_sc_hd__inv_2

* The SR latch starts low in every trial.
.ic v(cmp)=0

.control
set num_threads=1
save v(cmp) v(xcmp.latp) v(xcmp.latn)

let lowest = -vspan
set low  = "$&lowest"
set high = "$&vspan"
set level = $low
let trial = 0

while trial < 17
  alter vtrial dc = $level
  tran 10p 14n
  let decision = -1
  let latp = -1
  let latn = -1
  meas tran decision find v(cmp) at=13n
  meas tran latp find v(xcmp.latp) at=13n
  meas tran latn find v(xcmp.latn) at=13n
  let split = abs(latp - latn)
  echo "trial $level $&decision $&split"

  * next level: the upper end, then the middle of the bracket
  if trial = 0
    set level = $high
  else
    if trial > 1
      if decision > vsupply/2
        set high = $level
      else
        set low = $level
      end
    end
    let middle = ($low + $high)/2
    set level = "$&middle"
  end
  let trial = trial + 1
end
.endc

.end
