* munas_cdac bench, transfer slope at five levels
*=============================================================================
* cdac_transfer.sp  CDAC and comparator transfer slope
*=============================================================================
* The successive approximation runs in the control section, one transient
* per level. The transient stops 3 ns before each decision edge, cmp is
* read, and the bit sources are rewritten with the decision and the next
* trial at that edge before it resumes. A trial bit is kept when cmp is low.

.param tclk    = 40n
.param tedge   = 100p
.param tsample = {tclk}
.param tmsb    = {2*tclk}
.csparam vsupply = {vdd}
.csparam vrefnom = {vref}
.csparam tclk    = {tclk}
.csparam tedge   = {tedge}
.csparam tmsb    = {tmsb}

*-----------------------------------------------------------------------------
* supplies and reference
*-----------------------------------------------------------------------------
Vdd    vdd       0  {vdd}
Vss    vss       0  0
Vref   vref_src  0  {vref}
Rref   vref      vref_src  10

*-----------------------------------------------------------------------------
* DC level at the CDAC input, OTA output impedance
*-----------------------------------------------------------------------------
Vlevel vout_src  0  1.0
Rout   vout      vout_src  2k

*-----------------------------------------------------------------------------
* sample, falls one SAR clock before the MSB trial
*-----------------------------------------------------------------------------
Vsmp   smp_src   0  PWL(0 {vdd} {tsample} {vdd} {tsample+tedge} 0)
xbs    smp_src   vss vss vdd vdd sample  sky130_fd_sc_hd__buf_2

*-----------------------------------------------------------------------------
* comparator clock, high in the low half of each SAR clock from the MSB on
*-----------------------------------------------------------------------------
Vclk   clk_src   0  PWL(0 0 {tmsb} 0 {tmsb+tclk/2} 0 {tmsb+tclk/2+tedge} {vdd}
+                       {tmsb+tclk} {vdd} {tmsb+tclk+tedge} 0 {tmsb+1.5*tclk} 0
+                       r={tmsb+tclk/2})
xbc    clk_src   vss vss vdd vdd clk     sky130_fd_sc_hd__buf_2

*-----------------------------------------------------------------------------
* bit sources, rewritten at every decision
*-----------------------------------------------------------------------------
Vd9    d9_src    0  PWL(0 0 1u 0)
Vd8    d8_src    0  PWL(0 0 1u 0)
Vd7    d7_src    0  PWL(0 0 1u 0)
Vd6    d6_src    0  PWL(0 0 1u 0)
Vd5    d5_src    0  PWL(0 {vdd} 1u {vdd})
Vd4    d4_src    0  PWL(0 0 1u 0)
Vd3    d3_src    0  PWL(0 {vdd} 1u {vdd})
Vd2    d2_src    0  PWL(0 0 1u 0)
Vd1    d1_src    0  PWL(0 0 1u 0)
Vd0    d0_src    0  PWL(0 0 1u 0)
xb9    d9_src    vss vss vdd vdd d9      sky130_fd_sc_hd__buf_2
xb8    d8_src    vss vss vdd vdd d8      sky130_fd_sc_hd__buf_2
xb7    d7_src    vss vss vdd vdd d7      sky130_fd_sc_hd__buf_2
xb6    d6_src    vss vss vdd vdd d6      sky130_fd_sc_hd__buf_2
xb5    d5_src    vss vss vdd vdd d5      sky130_fd_sc_hd__buf_2
xb4    d4_src    vss vss vdd vdd d4      sky130_fd_sc_hd__buf_2
xb3    d3_src    vss vss vdd vdd d3      sky130_fd_sc_hd__buf_2
xb2    d2_src    vss vss vdd vdd d2      sky130_fd_sc_hd__buf_2
xb1    d1_src    vss vss vdd vdd d1      sky130_fd_sc_hd__buf_2
xb0    d0_src    vss vss vdd vdd d0      sky130_fd_sc_hd__buf_2

*-----------------------------------------------------------------------------
* CDAC, comparator and the register input it drives
*-----------------------------------------------------------------------------
xdac   vdd vss vref vout top sample d0 d1 d2 d3 d4 d5 d6 d7 d8 d9  munas_cdac
xcmp   vdd vss top vref clk cmp  munas_comparator
xload  cmp vss vss vdd vdd cmp_load  sky130_fd_sc_hd__inv_2

.ic v(cmp)=0

.control
set num_threads=1
save v(cmp)

*-----------------------------------------------------------------------------
* levels and timing
*-----------------------------------------------------------------------------
compose levels  values 0.45 0.6 0.75 0.9 1.0
compose weights values 1 2 4 8 16 32 64 128 256 512
let codes = vector(5)*0
let tfar  = 1u
let vhalf = vsupply/2
let tmsb2 = tmsb + tedge
let tstop = tmsb + 10*tclk
let ok    = 1

* Stop points are deleted by their number, which counts from the save above.
let stopid = 2

let n = 0
while n lt 5
  if ok
    let level = levels[n]
    alter vlevel dc = $&level
    let decided = vector(10)*0

    * pedestal held, MSB trial at the first edge
    alter vd9 pwl = [ 0 0 $&tmsb 0 $&tmsb2 $&vsupply $&tfar $&vsupply ]
    alter vd5 pwl = [ 0 $&vsupply $&tmsb $&vsupply $&tmsb2 0 $&tfar 0 ]
    alter vd3 pwl = [ 0 $&vsupply $&tmsb $&vsupply $&tmsb2 0 $&tfar 0 ]
    foreach j 8 7 6 4 2 1 0
      alter vd$j pwl = [ 0 0 $&tfar 0 ]
    end

    let k = 9
    let tread = tmsb + tclk - 3n
    stop when time > $&tread
    tran 0.5n $&tstop

    while k ge 0
      let tset  = tmsb + (9 - k)*tclk
      let tnext = tset + tclk

      * cmp at the stop point, which must fall before the edge
      let last  = length(time) - 1
      let now   = time[last]
      let latch = v(cmp)[last]
      if (now lt tread) | (now gt tnext - 0.5n)
        let ok = 0
      end
      if (latch gt 0.1*vsupply) & (latch lt 0.9*vsupply)
        let ok = 0
      end
      let decided[k] = latch lt vhalf
      delete $&stopid
      let stopid = stopid + 1
      if ok eq 0
        break
      end

      * decision on bit k and trial of bit k-1 at the next edge
      if k gt 0
        let held   = vsupply*decided[k]
        let tset2  = tset + tedge
        let tnext2 = tnext + tedge
        let bit    = k
        if (bit eq 5) | (bit eq 3)
          alter vd$&bit pwl = [ 0 $&vsupply $&tmsb $&vsupply $&tmsb2 0 $&tset 0 $&tset2 $&vsupply $&tnext $&vsupply $&tnext2 $&held $&tfar $&held ]
        else
          alter vd$&bit pwl = [ 0 0 $&tset 0 $&tset2 $&vsupply $&tnext $&vsupply $&tnext2 $&held $&tfar $&held ]
        end
        let bit = k - 1
        if (bit eq 5) | (bit eq 3)
          alter vd$&bit pwl = [ 0 $&vsupply $&tmsb $&vsupply $&tmsb2 0 $&tnext 0 $&tnext2 $&vsupply $&tfar $&vsupply ]
        else
          alter vd$&bit pwl = [ 0 0 $&tnext 0 $&tnext2 $&vsupply $&tfar $&vsupply ]
        end
        let tread = tnext + tclk - 3n
        stop when time > $&tread
      end
      resume
      let k = k - 1
    end

    let codes[n] = length(weights)*mean(decided*weights)
    destroy
  end
  let n = n + 1
end

*-----------------------------------------------------------------------------
* slope by least squares against -1024/vref
*-----------------------------------------------------------------------------
if ok
  let dv    = levels - mean(levels)
  let slope = mean(dv*(codes - mean(codes)))/mean(dv*dv)
  let slope_ratio     = slope/(-1024/vrefnom)
  let slope_error_pct = 100*abs(slope_ratio - 1)
  * The SAR truncates, so exactly 1.0 V sits on the edge between 39 and 40.
  let offset_lsb      = codes[4] - 40
  let code_0p45 = codes[0]
  let code_0p6  = codes[1]
  let code_0p75 = codes[2]
  let code_0p9  = codes[3]
  let code_1p0  = codes[4]
  echo "slope_ratio = $&slope_ratio"
  echo "slope_error_pct = $&slope_error_pct"
  echo "offset_lsb = $&offset_lsb"
  echo "code_0p45 = $&code_0p45"
  echo "code_0p6 = $&code_0p6"
  echo "code_0p75 = $&code_0p75"
  echo "code_0p9 = $&code_0p9"
  echo "code_1p0 = $&code_1p0"
else
  echo "cdac_transfer: a decision was missing or unresolved"
end
deck_cpu
.endc

.end
