* munas sensor tank
*=============================================================================
* tank.inc  Q = 10 sensor tank, started in its steady state
*=============================================================================
* The tank is tuned with the macro's own load (cload, gload) so that it rings
* at fsig with the peak vpk at vin. No uic: the operating point charges Chp
* and every bias, and iex carries the steady-state inductor current through it
* before stepping to zero at t = 0, when the drive starts at the rising zero
* crossing. vpk = 0 gives the silent tank of the offset transient.

.subckt munas_tank vin vss fsig=17.5e6 vpk=0.3 cload=0.55p gload=30u
+ vbias=0.9
.param ltank  = 1u
.param wtank  = {6.283185307179586*fsig}
.param rtank  = {10*wtank*ltank}
.param ctank  = {1/(wtank*wtank*ltank) - cload}
.param ipeak  = {vpk*(1/rtank + gload)}
.param iload0 = {-vpk/(wtank*ltank)}

vbias  bias  vss {vbias}
ltank  vin   bias {ltank}
rtank  vin   bias {rtank}
ctank  vin   vss  {ctank}
idrive bias  vin  sin(0 {ipeak} {fsig} 0 0 0)
iex    bias  vin  pwl(0 {iload0} 1p 0)
.ends munas_tank
