* munas_cdac bench, bit weights under capacitor mismatch
*=============================================================================
* cdac_mismatch.sp  CDAC bit weights, DNL and top-plate parasitic
*=============================================================================
* Each bit's weight is its share of the top plate, read in one AC run per
* bit with that bit's bottom plate on vref and the rest on vss, the top
* plate floating and a unit AC signal on the CDAC's vref pin. A run with
* every bit low is subtracted to remove any path from vref to the top plate
* that passes no bit capacitor. Weights are taken against the sum of the ten
* bits (1023 units), so Ctop and the terminating unit cancel in the errors.

.param fprobe = 100k
.csparam vsupply = {vdd}
.csparam fp      = {fprobe}

*-----------------------------------------------------------------------------
* supplies and reference
*-----------------------------------------------------------------------------
Vdd    vdd       0  {vdd}
Vss    vss       0  0
Vref   vref_src  0  {vref} ac 1
Rref   vref      vref_src  10

* The comparator gets its own reference so that the AC signal reaches the
* top plate through the bit capacitors alone.
Vcmp   vcmp_src  0  {vref}
Rcmp   vcmp      vcmp_src  10

*-----------------------------------------------------------------------------
* CDAC input at the end point, OTA output impedance
*-----------------------------------------------------------------------------
Vlevel vout_src  0  {vref}
Rout   vout      vout_src  2k

*-----------------------------------------------------------------------------
* sample low, comparator clock low, through kit buffers
*-----------------------------------------------------------------------------
Vsmp   smp_src   0  0
xbs    smp_src   vss vss vdd vdd sample  sky130_fd_sc_hd__buf_2
Vclk   clk_src   0  0
xbc    clk_src   vss vss vdd vdd clk     sky130_fd_sc_hd__buf_2

*-----------------------------------------------------------------------------
* bit sources, set one at a time
*-----------------------------------------------------------------------------
Vd9    d9_src    0  0
Vd8    d8_src    0  0
Vd7    d7_src    0  0
Vd6    d6_src    0  0
Vd5    d5_src    0  0
Vd4    d4_src    0  0
Vd3    d3_src    0  0
Vd2    d2_src    0  0
Vd1    d1_src    0  0
Vd0    d0_src    0  0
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
* CDAC and the comparator it drives
*-----------------------------------------------------------------------------
xdac   vdd vss vref vout top sample d0 d1 d2 d3 d4 d5 d6 d7 d8 d9  munas_cdac
xcmp   vdd vss top vcmp clk cmp  munas_comparator
xload  cmp vss vss vdd vdd cmp_load  sky130_fd_sc_hd__inv_2

.control
set num_threads=1

* KLU is left out of the small-signal runs, as in the noise bench.
option sparse

let h       = vector(11)*0
let ok      = 1

*-----------------------------------------------------------------------------
* top-plate response, all bits low, then each bit alone
*-----------------------------------------------------------------------------
let n = 10
while n ge 0
  if n lt 10
    alter vd$&n dc = $&vsupply
  end
  ac lin 1 $&fp $&fp
  let ratio = real(v(top)/v(vref))
  let h[n]  = ratio
  destroy
  if n lt 10
    alter vd$&n dc = 0
  end
  let n = n - 1
end

*-----------------------------------------------------------------------------
* weights against the 1023 switched units
*-----------------------------------------------------------------------------
compose ideal values 1 2 4 8 16 32 64 128 256 512
let share = vector(10)*0
let k = 0
while k lt 10
  let share[k] = h[k] - h[10]
  if share[k] le 0
    let ok = 0
  end
  let k = k + 1
end

if ok
  let lsb   = mean(share)*10/1023
  let units = share/lsb
  let error = 100*(units/ideal - 1)

  * DNL at each carry into bit k, INL on the end-point line
  let dnl  = vector(10)*0
  let low  = 0
  let k = 0
  while k lt 10
    let dnl[k] = units[k] - low - 1
    let low    = low + units[k]
    let k = k + 1
  end
  let excess   = units - ideal
  let dnl_max  = vecmax(abs(dnl))
  let inl_up   = 10*mean(excess*(excess gt 0))
  let inl_down = -10*mean(excess*(excess lt 0))
  let inl_max  = inl_up
  if inl_down gt inl_up
    let inl_max = inl_down
  end

  * Ctop in units of the mean switched unit, terminating unit excluded
  let ctop = 1023/(10*mean(share)) - 1024

  let e9 = error[9]
  let e8 = error[8]
  let e7 = error[7]
  let e6 = error[6]
  let e5 = error[5]
  let e4 = error[4]
  let e3 = error[3]
  let e2 = error[2]
  let e1 = error[1]
  let e0 = error[0]
  echo "bit9_error_pct = $&e9"
  echo "bit8_error_pct = $&e8"
  echo "bit7_error_pct = $&e7"
  echo "bit6_error_pct = $&e6"
  echo "bit5_error_pct = $&e5"
  echo "bit4_error_pct = $&e4"
  echo "bit3_error_pct = $&e3"
  echo "bit2_error_pct = $&e2"
  echo "bit1_error_pct = $&e1"
  echo "bit0_error_pct = $&e0"
  echo "dnl_max_lsb = $&dnl_max"
  echo "inl_max_lsb = $&inl_max"
  echo "ctop_units = $&ctop"
else
  echo "cdac_mismatch: a bit moved the top plate by no more than the idle run"
end
deck_cpu
.endc

.end
