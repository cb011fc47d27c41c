* munas_analog
*=============================================================================
* munas_analog.spice  Analog channel of Munas from its leaf cells
*=============================================================================

.subckt munas_analog vdd vss vin vref ibias clk_off offset_mode
+ trim0 trim1 trim2 trim3 trim4 rst_n int_en en_clr rst_int n2 n4 n8
+ sample d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 cmp_clk step_clk cmp

* bias
xbias vdd vss ibias iota idl munas_bias

* timing path
xsq vdd vss vin clk_off offset_mode sq munas_squarer
xdl vdd vss sq trim0 trim1 trim2 trim3 trim4 idl dl munas_delayline
xpg vdd vss sq dl rst_n int_en en_clr sxp sbp sxn sbn phi2 phi2d srn step_clk
+ sxp2 sxn2 munas_phasegen

* amplitude path
xint vdd vss vin vref vout sxp sbp sxn sbn phi2 phi2d srn sxp2 sxn2 rst_int n2 n4 n8
+ iota munas_integrator

* converter
xdac vdd vss vref vout top sample d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 munas_cdac
xcmp vdd vss top vref cmp_clk cmp munas_comparator

.ends munas_analog
