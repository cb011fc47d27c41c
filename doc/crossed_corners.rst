=====================
Munas crossed corners
=====================

1 Corners
=========

The four locked corners pair slow transistors with high resistors and
capacitors, and fast transistors with low ones. The crossed corners below
set the passives against the transistors at both slow corners and at the
fast cold one, run fast transistors hot at 1.62 V with each passive corner,
and run both skewed processes at both temperatures. The skewed corners were
run at 1.98 V as well as at 1.62 V, because the squarer, delay-line and
comparator figures move with the supply. Every corner uses ``vref`` = 1.0 V
and ``ibias`` = 10 uA.

The crossed corners are listed in the table below. A nominal resistor or
capacitor corner is the kit's typical one.

======================  =======  =======  ========  =======  =======
Corner                  Process  vdd (V)  Temp (C)  Res      Cap
======================  =======  =======  ========  =======  =======
``ss_cold_rclow``       ss       1.62     -40       low      low
``ss_hot_rclow``        ss       1.62     125       low      low
``ff_cold_rchigh``      ff       1.98     -40       high     high
``ff_hot_lowv_rchigh``  ff       1.62     125       high     high
``ff_hot_lowv_rclow``   ff       1.62     125       low      low
``sf_cold_lowv``        sf       1.62     -40       nominal  nominal
``sf_hot_lowv``         sf       1.62     125       nominal  nominal
``fs_cold_lowv``        fs       1.62     -40       nominal  nominal
``fs_hot_lowv``         fs       1.62     125       nominal  nominal
``sf_cold_highv``       sf       1.98     -40       nominal  nominal
``sf_hot_highv``        sf       1.98     125       nominal  nominal
``fs_cold_highv``       fs       1.98     -40       nominal  nominal
``fs_hot_highv``        fs       1.98     125       nominal  nominal
======================  =======  =======  ========  =======  =======

2 Results
=========

Each block's shortest bench was run once at every crossed corner on the
schematic netlists, outside CI. The configuration
``benches/crossed_corners.toml`` includes ``signoff/munas.toml`` and adds
the corners of section 1, and ``make crossed-corners`` runs every bench at
every crossed corner in one call::

   signoff sim benches/crossed_corners.toml ota_loop gain_loop \
       integrator_step comparator_noise cdac_transfer delayline startup edge \
       --corner <the thirteen corners> -j 2 --out build/crossed

The figures below come from five runs of the same command, each with a part
of the bench list. The first ran ``ota_loop``, ``gain_loop``,
``integrator_step``, ``comparator_noise``, ``cdac_transfer`` and
``delayline``. ``comparator_noise`` and ``cdac_transfer`` were then run
again after the comparator change of section 3, and ``startup`` ran after
that change. ``edge`` ran in two parts, one for the nine corners at the top
of the corner table and one for the four skewed corners at 1.98 V. The make
target was not run in one piece. Each bench runs at its own row settings:
``ota_loop`` at N = 1 and 8, ``integrator_step`` at N = 1 and ``edge`` at
15, 17.5 and 20 MHz with a 300 mV tone. Every figure is a schematic figure.

2.1 Block benches
-----------------

The table below gives each block row at each crossed corner against its
limit. PM OTA is ``ota_stability`` (deg, the worse of N = 1 and 8), PM gain
is ``gain_stage_stability`` (deg), Settle is ``integrator_settling`` (ns),
Noise is ``comparator_noise`` (mV rms, a ``.noise`` estimate, after the
change of section 3), Slope is the stretch row ``cdac_slope`` (%), Start-up
is ``startup`` (us), and d0 and d31 are the stretch rows ``delay_d0`` and
``delay_d31`` (ns, at 17.5 MHz).

======================  ======  =======  ======  ======  =======  ========  =======  =======
Corner                  PM OTA  PM gain  Settle  Noise   Slope    Start-up  d0       d31
======================  ======  =======  ======  ======  =======  ========  =======  =======
limit                   >= 60   >= 60    <= 30   <= 0.4  printed  <= 20     printed  printed
``ss_cold_rclow``       60.7    70.5     19.2    0.174   1.21     5.84      4.29     16.97
``ss_hot_rclow``        62.2    83.0     20.4    0.298   1.63     6.36      4.09     16.08
``ff_cold_rchigh``      70.4    88.5     13.4    0.182   0.72     7.67      6.45     30.20*
``ff_hot_lowv_rchigh``  71.5    91.4     23.3    0.301   1.16     13.32     5.34     24.41
``ff_hot_lowv_rclow``   63.6    91.0     16.8    0.345   1.65     6.85      4.07     16.67
``sf_cold_lowv``        66.1    74.7     23.0    0.188   0.87     5.55      4.90     21.54
``sf_hot_lowv``         67.6    84.6     22.2    0.314   1.21     9.55      4.55     19.90
``fs_cold_lowv``        66.4    82.1     16.8    0.156   1.42     5.25      5.04     21.23
``fs_hot_lowv``         67.8    92.1     21.1    0.274   1.04     9.03      4.81     20.00
``sf_cold_highv``       66.9    84.6     12.2    0.192   0.86     5.95      5.45     24.55
``sf_hot_highv``        67.2    88.3     15.3    0.321   1.21     6.98      5.16     23.14
``fs_cold_highv``       66.7    87.4     12.6    0.161   1.27     6.08      5.59     24.13
``fs_hot_highv``        67.4    92.5     15.7    0.278   1.55     9.54      5.35     22.82
======================  ======  =======  ======  ======  =======  ========  =======  =======

The figure marked with an asterisk is not printed by the bench (see
section 3) and is taken from the delay measures in its log.

2.2 Sampling edge
-----------------

The table below gives the ``edge`` bench at each crossed corner. Codes are
the trim codes chosen at 15, 17.5 and 20 MHz. Error is ``sampling_edge``,
the worst of the three frequencies, with that frequency in MHz. Split is the
largest difference between the peak and the trough edge errors. Margin is
the least distance between the delay needed and either end of the line.
X offset is the project row ``x_offset_edge`` and Spread the stretch row
``squarer_spread``, each the worst of the three frequencies.

======================  ========  ===========  ==========  ===========  =============  ===========
Corner                  Codes     Error (ns)   Split (ns)  Margin (ns)  X offset (mV)  Spread (ns)
======================  ========  ===========  ==========  ===========  =============  ===========
limit                             <= 1.0       printed                  <= 2.0         printed
``ss_cold_rclow``       26/19/15  0.43 (15)    0.54        2.47         4.56           0.62
``ss_hot_rclow``        28/22/17  0.57 (15)    0.93        1.52         6.79           0.33
``ff_cold_rchigh``      12/9/6    0.50 (20)    0.67        4.67         2.43           0.33
``ff_hot_lowv_rchigh``  16/12/9   0.56 (15)    0.90        5.14         4.20           0.75
``ff_hot_lowv_rclow``   29/22/18  0.62 (17.5)  1.11        1.43         4.78           0.35
``sf_cold_lowv``        18/13/10  0.22 (17.5)  0.17        5.21         4.22           0.37
``sf_hot_lowv``         21/16/12  0.39 (15)    0.58        5.34         5.32           0.52
``fs_cold_lowv``        19/14/11  0.70 (15)    1.11        5.36         3.17           0.57
``fs_hot_lowv``         21/16/12  0.74 (15)    1.28        5.43         4.67           0.60
``sf_cold_highv``       17/12/9   0.32 (15)    0.13        5.68         4.13           0.78
``sf_hot_highv``        18/13/10  0.52 (17.5)  0.61        5.70         5.56           0.30
``fs_cold_highv``       17/13/10  0.67 (15)    1.04        5.49         2.98           0.26
``fs_hot_highv``        19/14/11  0.95 (15)    1.34        5.47         5.16           0.44
======================  ========  ===========  ==========  ===========  =============  ===========

3 Failures and actions
======================

The comparator missed its noise row at two crossings. With 3 by 3 um
integrating capacitors the estimate was 0.435 mV rms at ``ff_hot_lowv_rclow``
and 0.404 mV at ``sf_hot_highv``, against 0.4 mV, because fast devices and
low MIM capacitance shorten the integration and widen the noise bandwidth.
The integrating capacitors of ``munas_comparator`` are now 4 by 4 um, which
gives 0.345 and 0.321 mV at those corners. The comparator's own benches were
run again at the locked corners (``comparator_noise`` and ``cdac_transfer``
at ``tt``, ``ss_cold``, ``ss_hot`` and ``ff_cold``). There the estimate
fell from 0.19 to 0.32 mV to 0.15 to 0.26 mV, the slowest decision grew
from 6.1 to 8.4 ns at ``ss_hot``, and the transfer codes moved by at most
one code. The channel and power benches, which also hold the comparator,
were not run again. The failure notes give the details.

The ``delayline`` bench printed no figure at ``ff_cold_rchigh``. There the
line is at its slowest, with a fixed bias current, the highest supply and
high MIM capacitance, and code 31 delays 30.20 ns, past the half period of
28.57 ns at 17.5 MHz, where the bench stops. The measures in its log give
d0 6.45 ns, an LSB of 0.766 ns, at most 0.099 ns between rise and fall and
a bow of 0.040 ns. This is not a failure of the line, because the delay
needed there is at most 15.4 ns and the ``edge`` bench trims at codes 6 to
12 with at least 4.67 ns of margin. The larger LSB leaves a trim residual
of up to 0.38 ns, above the 0.35 ns of the edge budget. The bench itself
would need to print its figures when a long code passes half a period.

``x_offset_edge`` read 1.26 to 6.79 mV at the crossed corners (worst at
``ss_hot_rclow``, 15 MHz). These runs came before the balance samplers, the
three delay gates on the X-side drives and the drawn integrator, and the
edge bench then read X about 200 ns after the tone starts, during its
start-up transient (failure note on the sampler kicks). The crossed corners
were not run again after those changes, which the pending list records.

Every other row is met at every crossed corner. Three margins are thin:

- ``ota_stability`` is 60.7 deg at ``ss_cold_rclow`` with N = 8. The
  resistor corner moves the OTA's margin by about 8 deg. At N = 8 it is
  69.1 deg at ``ss_cold`` and 70.6 deg at ``ss_hot`` with high resistors,
  against 60.7 and 62.2 deg with low ones, and 63.1 deg at ``ff_cold``
  against 70.4 deg at ``ff_cold_rchigh`` (``signoff sim signoff/munas.toml
  ota_loop`` at the four locked corners). The OTA's cascode gates are set
  by ``res_high_po`` drops carrying a fixed bias current, which is the
  likely path, but no run has separated it.
- ``sampling_edge`` is 0.95 ns at ``fs_hot_highv`` and 15 MHz. The peak and
  trough edges differ by 1.34 ns there, and the trim can only centre them.
  That split is the duty cycle of ``sq``. Its high time falls short of half
  a period by 0.09 to 1.38 ns at 15 MHz over the crossed corners, which
  matches the split at each corner within 0.06 ns (measured on the ``edge``
  bench's waveforms at the trimmed code), while the line's own rise and
  fall differ by at most 0.13 ns. The split is largest at ``fs`` and
  smallest at ``sf``, so it follows the skew between NMOS and PMOS. The
  squarer is not changed. Centring its duty cycle needs the replica bias of
  the squarer failure notes, which replaces the gain stage's self-bias loop
  and with it the bench of ``gain_stage_stability``.
- The line's span margin is 1.43 ns at ``ff_hot_lowv_rclow`` and 1.52 ns
  at ``ss_hot_rclow``, both at 15 MHz with trim codes 29 and 28 of 31.
