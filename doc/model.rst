Loop model
==========

The loop model (package ``cpll`` under model/) has an edge-by-edge part, which gives the bandwidth,
spur, supply and lock rows, and a linear part, which gives the phase margin row. Both take their
parameters from block simulations that the model bench (benches/model.py) runs at the same corner, and
the edge-by-edge part replays the sequences of the real div-domain logic. Every loop is modelled after
the start-up calibrations that the logic runs on each die: the pump calibration sets each pump's
up-to-sink ratio and the bandwidth count sets the proportional trim of each band. No block figure is
written into the model.

Loop equations
--------------

The ring's frequency follows the current into its summing node (np). In a small region around a locked
point

.. math::

   f = f_c + K_{icco}\,x, \qquad K_{icco} = \gamma \frac{f}{I_{sum}},

where :math:`x` is the change of the summing-node diode current and :math:`\gamma = d\ln f / d\ln I_{sum}`.
The summing node is the diode (transconductance :math:`g_d`) with Cp, so the current :math:`i_p` of the
proportional pump and the transconductor's share of vci both reach :math:`x` through one pole

.. math::

   \tau \frac{dx}{dt} = i_p + g_m v, \qquad \tau = \frac{C_p}{g_d}, \qquad g_m = \frac{K_{vco}}{K_{icco}},

where :math:`v` is vci's distance from its locked value and :math:`K_{vco} = df/dv_{ci}`. The integral pump
current :math:`i_i` charges Ci, :math:`C_i\,dv/dt = i_i`.

A Div1 edge later by :math:`\Delta t` leaves :math:`I_s \Delta t` more charge in each pump, where
:math:`I_s` is the sum of that pump's 32 unit sinks, so the loop gain from reference phase to output
phase over N is

.. math::

   L(s) = \frac{K_{icco} I_{s,p} + K_{vco} I_{s,i} / (s C_i)}{N\,s\,(1 + s\tau)}\; e^{-s T_d},
   \qquad T_d = \frac{T_{ref}}{2},

and the closed loop is :math:`H = L/(1 + L)`. In the form of ``cpll.linear.margins``,
:math:`k_p = K_{icco} I_{s,p} / (N f_{ref})` and :math:`k_i = K_{vco} I_{s,i} / (N C_i f_{ref}^2)`.

Linear part
-----------

``cpll.linear`` builds :math:`L(s)` without its delay as a python-control transfer function and applies
the delay exactly on the frequency axis. The bandwidth is the highest frequency at which
:math:`|H|^2` falls through one half, found on a grid and refined by Brent's method, so the peaking that
the delay adds is included. The phase margin is taken at the crossover of :math:`|L| = 1`.

The rows cover the ratios 10.3, 12.5, 14.3, 16.7 and 17.9, in every band whose tuning curve reaches the
ratio inside the vci window, at the ratio's locked vci and with the trim that the bandwidth count gives
that band.

The linear part reads 11 to 20% above the edge-by-edge part near 20 MHz (see below), so the bandwidth
rows are taken edge by edge. pm_min_deg is the least phase margin of the linear part with both paths'
gain scaled by one factor per row, found by Brent's method, that puts its -3 dB point on the
edge-by-edge one. The scale is the defensible correction because the edge-by-edge loop meets a lag e
with e/(1 + kp) in the same cycle, which lowers the gain a cycle rather than the delay, and the fitted
factors (0.84 to 0.91 over the rows at tt, ss and ff) lie between 1/(1 + kp) and 1. The delay stays at
half a period, so the margin keeps the sampling delay of the loop.

slow_mode_ns is the time constant of the slowest closed-loop mode of the same scaled loops, the root
of 1 + L(s) nearest the imaginary axis, with the delay as an eighth-order Pade approximant in units of
the delay. A row whose integral zero lies well under the crossover has a real slow root near 1/wz,
while a row near critical damping has a complex pair whose time constant is about twice the inverse of
the proportional gain's crossover, so the figure moves fast with ki/kp near that point.

Edge-by-edge part
-----------------

``cpll.edge`` runs the PFD/DAC event by event. Between two events the pump currents are constant, so
:math:`v` is a ramp, :math:`x` is the exact response of the pole to a ramp, and the ring phase in VCO
cycles is its closed-form integral:

.. math::

   a = i_p + g_m v_0, \quad b = \frac{g_m i_i}{C_i}, \quad r = x_0 - a + b\tau,

   x(s) = a + b(s - \tau) + r\,e^{-s/\tau},

   \phi(s) = \phi_0 + f_c s + K_{icco}\left[a s + b\left(\frac{s^2}{2} - \tau s\right)
             + r\tau\left(1 - e^{-s/\tau}\right)\right].

Supply ripple and a temperature ramp add :math:`K_s A (1 - \cos\omega t)/\omega` and
:math:`K_T \dot{T} t^2 / 2` to the phase. The divider counts VCO cycles: the edge of divider cycle m is
the VCO edge at which the count reaches :math:`C_m`, and Div0 and Div1 are that edge and the next one,
each through its retiming flop. Flop b is later than flop a by the path skew, and swap = 1 makes flop b
the Div0 flop. The crossing times are found by Newton's method inside a bracket.

The unit sinks and both up sources are always on. Each steers its drain between its pump node and a
hold node that follows that node (hi for ni, hp for np), so no charge flows on ni or np between boxes
and the model holds both pump currents at zero there. Each pump and idle switch has two fins, and a
dummy of half its width on the pump node, driven by the idle phase, takes back the pump switch's
channel charge. The events of a box are:

.. list-table::
   :header-rows: 1

   * - Event
     - Action
   * - Reference edge
     - the up sources of both pumps are steered onto ni and np
   * - Div0 edge
     - the units selected by sel are steered onto the pump nodes (its popcount is k)
   * - Div1 edge
     - the other 32 - k units are steered onto the pump nodes
   * - Reset, at the later of the reference edge plus W and Div1
     - every source and sink is steered back to its hold node, and the per-code charge of k is added
       to both nodes

A Div0 edge that comes while a box is still open is dropped with its Div1, as the tri-state PFD drops
it, which covers acquisition. A box whose Div1 edge comes later than its reference edge plus W closes
at Div1, so its up pulse outgrows W and the box no longer cancels the quantization error. The
divider's count after edge m is the ratio that the logic presents at edge m, and box m uses the sel and
swap presented at edge m. With that alignment the requantized code cancels the lag of the same edge to
within two units, which the tests check on the RTL's own sequences.

The sequences come from the RTL (rtl/delta_sigma.sv, requantizer.sv, dwa_pointer.sv, swap_lfsr.sv under
div_domain.sv), run under cocotb on Icarus (Verilator where Icarus is missing). Each fraction and
setting runs once, and its ratio, code, carry, sel and swap per cycle are replayed for every seed,
because they do not depend on mismatch.

The edge-by-edge part shows a behaviour that the continuous loop does not: the up pulse starts at the
reference edge, before Div1 in lock, so the ring speeds up before Div1 and a lag e is met as
:math:`e/(1 + k_p)` (the tests check this). The half-period delay of the linear part therefore overstates
the loop delay. Both parts agree within 5% on the -3 dB point of a small reference phase modulation for
loops of about 8 MHz, and near the 20 MHz target the linear part reads about 9% high (a listed miss in
tests/test_model_edge.py). The model bench prints the difference at N = 14 in the loop's own band as
bw_agreement_pct.

The -3 dB point of a row is found by bisection on the response to a 2 ps sinusoidal reference phase
modulation, from a quarter to four times the linear part's bandwidth, to 0.2%. The run replays the
row's own fractional sequence, and the same run without the modulation is subtracted before the tone
is fitted. Without that, the fractional pattern's tone at 25 MHz (N.f = 17.9) and the box's per-code
charge moved one row at tt from 21.8 to 27.1 MHz. Each row costs about 0.15 CPU-second.

Calibrations
------------

Pump calibration
~~~~~~~~~~~~~~~~

Each pump's up source has ten trim legs of 1, 2, 3, 5, 8, 13, 21, 34, 55 and 89 LSB above its code-0
current, and loop_filter adds half an LSB outside cal. The up-to-sink ratio at a code c is therefore

.. math::

   r(c) = r_0 \left(1 + \ell\, (w(c) + h)\right),

where :math:`w(c)` is the sum of the legs set, :math:`\ell` the LSB as a share of the code-0 current and
h = 0 while cal is high (the comparison) and 1/2 in operation. The logic's successive approximation
(``cpll.logic_ref.pump_calibration``) sets each leg from the top and clears it where the comparator
reads :math:`r(c) > 1 + \epsilon`, so it ends on the largest code whose ratio lies at or under
:math:`1 + \epsilon`, and the half leg centres the ratio in operation on 1 to within half an LSB. A
code of 0 or 1023 means that the trim did not bracket 1.

:math:`\ell` and the code-0 factor come from the nominal operating point at the lock point at codes 512
and 0, and :math:`r_0` of each seed is its raw ratio at code 512 times that factor. The chip's calibration runs with vci at the middle
tap; the model takes the ratio at the lock point instead. The comparator's
input-referred offset after auto-zero, :math:`\epsilon`, is an estimate of 0.1% (COMPARATOR_OFFSET in
cpll.design). It is taken with opposite signs on ni and np, which widens the difference of the two
ratios that sets the within-cycle swing. Leg mismatch is not modelled. The Fibonacci legs keep the
search within one LSB while each leg stays under the smaller legs plus one (tests/test_model_calibration.py
checks 5% leg errors).

In a loop the box run's ratio of each pump (at code 512) is scaled by the seed's calibrated ratio over
the nominal operating point's raw ratio, so that what the box adds to the operating point (switch
charge, the box's own timing) stays with every seed.

W
~

W is a delay whose starved stages take copies of the ring's tail current, so it follows the ring's
current. The model takes W at the box point from the box run and scales it by the box point's isum over
each loop's isum. pfd_dac also holds a share of W that does not follow the current, so the scaling
overstates how far W moves from the box point. The bench prints W/Tvco at the box point and its least
and greatest over every loop that it builds.

Bandwidth count
~~~~~~~~~~~~~~~

After the band search the logic counts divider edges at ratio 10 over 64 reference cycles with hold and
preset asserted, once with kick low (n0, the band search's own long count of the kept band) and once
with kick high (n1), and applies the code c that
minimises :math:`|d\,(30 + 2c) - K\,n_0\,(30 + 2c_0)|`, with d = n1 - n0, :math:`c_0` the band's trim
during the count and K the KP_TARGET register (``cpll.logic_ref.bandwidth_trim``). The bench makes the
count on the whole top cell on transistors (benches/count.sp, ``cpll.count_deck``) in every band that
reaches a ratio row or a supply output, at the trim of the logic's reset table and both pump codes at 512.
Hold, preset at the middle tap, ratio 10 and the reference run as during the count, and kick is held low
in one run and high in another. Each run's operating point holds the ring's phases, the logic's state
and ni at the preset, and leaves the loop filter's nodes, the pump bias and the summing node np free, from
nodesets at the pumps' operating point at the np that the model's kick gives. np so starts where the up
current and the diode balance. The run lets the ring start for 0.5 ns and takes its frequency over the
next six periods of the tuning table's frequency at the middle tap, and each count is that frequency over
64 reference cycles, rounded down as the counter does.
Where that operating point is not found, or np moves more than 2 mV within the run, the run is made
again with np held (at the guess, or where the free run ended), settling for 1.5 ns before its window,
since the pump bias follows np through filters of 10 to 15 ns. The bench prints how far the frequency
moved within each window, the number of runs made again, and the divider's ratio where a window holds
two div1 edges.
The trims from these counts are the ones that the bandwidth rows, the lock time and every later figure
use.

The model's own kick is printed beside each count. The proportional up source at the nominal calibrated
ratio adds its current to the summing node, the pump bias follows the summing node's replica, and the
model solves for the isum that results, on the tuning table's diode, extended beyond its largest current on
the logarithm of isum. The kick nearly doubles isum, so the count is far from linear in kp, and d/n0 is
0.31 to 0.54 on the whole top over the corners, not the small-signal :math:`\gamma\beta`.

The row count_code_error compares, band by band, the trim that the count writes with the code that puts
the band's rows nearest 20 MHz, each row at another trim taken from the linear part at its fitted gain.

K is one number for every corner. It is the logic's reset value of KP_TARGET (125/256), which cpll.design
reads from the logic, and it centres the edge-by-edge bandwidths of the rows over tt, ss and ff. The bench
prints, for its own corner, the value that would centre that corner alone (kp_target_centre). That figure
takes each row at other trims from the linear part at the row's fitted gain.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Measured from
   * - f, :math:`K_{vco}`, :math:`\gamma`, :math:`I_{sum}`, :math:`g_d`
     - the ring bench's tuning table (cpll.tuning through benches/ring.py), 5 vci points a band: the
       locked vci by interpolation, and each slope on the segment that holds it
   * - Cp, Ci
     - the capacitors of ring and loop_filter in the netlist under test, times cfactor
   * - :math:`K_s`
     - the buffered output at supply plus and minus 17.5 mV, at the band and vci of 2.5 and 4.5 GHz
   * - :math:`K_T`
     - the output at the corner temperature and 10 K above it, at the 3.575 GHz point
   * - lock point
     - the band whose tuning curve reaches N.f = 14.3 nearest mid-window, the vci there, vnp
       interpolated from the same table, and the trim that the logic applies to that band
   * - unit sinks of both pumps
     - operating points of benches/model_units.sp (loop_filter and the 32 pfd_dac unit cells, all
       steered onto the pump nodes): a dc sweep over five vnp points at trim 8 with vci at mid-window,
       the 16 trim codes at the lock point, and 30 fixed seeds of delvtrand at the lock point, every one
       at pump code 512. Each is scaled by the box run's charge per unit of lag over the operating
       point's unit current
   * - up currents
     - the box run's up-to-sink ratio of each pump (:math:`r_i` on ni, :math:`r_p` on np) times the
       seed's calibrated ratio over the nominal operating point's raw ratio
   * - pump trim LSB and code-0 factor
     - the nominal operating point at the lock point at pump codes 512 and 0
   * - W
     - the mean width of the up pulse over the box cycles of the box run, times the box point's isum
       over the loop's isum
   * - bandwidth count
     - the whole top cell on transistors (cpll.count_deck) at the middle tap in each band that reaches
       a ratio row or a supply output, with kick low and with kick high
   * - per-code charge
     - on ni, the box run's charge per k (k = 0, 16 and 32) less its mean. On np, the box run's charge
       per k less ni's mean and less the :math:`32 (r_p - r_i) W / T_{vco}` unit boxes that the two
       ratios already give, so that np's charge at the lag where ni nets none stays in it. Both are
       interpolated over k
   * - path skew
     - the Div0 delay after the retiming clock with swap = 1 less that with swap = 0 in the box run. The
       spur rows use the specification's 5 ps instead, and the measured skew is printed beside them
   * - preset voltage
     - the operating point of loop_filter with preset asserted (cpll.preset.measure, transistors) at
       the corner's temperature, with vnp at 0.259 V and trim 8

The box run is the box bench's deck (benches/box.sp through cpll.box_deck) at the corner's lock point,
with k stepped by 16 and without the hold cycle to keep it short, with hold low throughout. It runs at a
2 ps maximum step, where the per-code charge is flat to 0.05 unit boxes at tt, and where a run stops on a
NaN, again with a tighter charge tolerance, then at 3 ps and at 4 ps (doc/failures.rst). The ratio rows, the fractions, the
seeds and the supply frequencies are those of the specification's rows.

Model bench
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - Part
     - Definition
   * - bw_min_mhz, bw_max_mhz
     - edge
     - least and greatest -3 dB bandwidth over the ratio rows and every band reaching each, at the
       trim of the bandwidth count
   * - pm_min_deg
     - linear
     - least phase margin over the same points, each loop's gain scaled to its edge-by-edge bandwidth
   * - slow_mode_ns
     - linear
     - greatest time constant of the slowest closed-loop mode over the same scaled loops, loop delay
       included
   * - kp_target, kp_target_centre
     - count
     - KP_TARGET of cpll.design, and the value that would centre this corner's rows on 20 MHz
   * - bwcal_failures
     - count
     - bands whose bandwidth count raises bwcal_fail and leaves trim 8
   * - count_code_error
     - count
     - largest distance in trim codes, over the bands of the bandwidth rows, of the trim that the
       count writes from the code that puts the band's rows nearest 20 MHz
   * - spur_dbc
     - edge
     - largest tone more than 100 kHz from the carrier, reference tones included, over the seven
       fractions 0.0013, 0.0627, 0.25, 0.25 + 2^-20, 0.3, 0.5 - 2^-20 and 0.5 at N = 14 and 30 seeds,
       with DWA and swapping on and a 5 ps skew
   * - spur_reference_dbc
     - edge
     - largest tone within 100 kHz of 250 MHz or one of its harmonics, in the same runs
   * - spur_fractional_dbc
     - edge
     - spur_dbc with the reference tone and its harmonics left out
   * - dwa_gain_db
     - edge
     - spur_dbc with DWA turned off less spur_dbc
   * - swap_gain_db
     - edge
     - largest tone with swapping off less that with swapping on, over the seven fractions, on the
       nominal die (no unit mismatch, the nominal pump calibration) with the 5 ps skew and DWA on
   * - swap_gain_mismatch_db, swap_gain_worst_seed
     - edge
     - the same with the bench's unit mismatch added, each seed's own fall over its seven fractions, least
       of the 30 seeds, and that seed
   * - dwa_gain_fractional_db, swap_gain_fractional_db
     - edge
     - the same gains on spur_fractional_dbc
   * - failing_seeds
     - edge
     - number of seeds that fail (see Failing seeds)
   * - box_overflow_count
     - edge
     - boxes after the settling cycles whose Div1 edge came later than the reference edge plus W, summed
       over the seeds, the fractions and the three cases (DWA and swapping on, DWA off, swapping off)
   * - tie_within_cycle_pp_ps
     - edge
     - largest peak-to-peak output TIE within one reference cycle, at 64 samples a cycle over the first
       2048 cycles after settling, with DWA and swapping on, over the fractions and seeds
   * - tie_within_cycle_nominal_pp_ps
     - edge
     - the same over 1024 cycles after settling for the nominal die without skew at N.f = 14.3, where the
       loop bench takes its swing, also printed with np's box charge left out
   * - jitter_deterministic_ps
     - edge
     - rms output TIE from 100 kHz to 125 MHz at N.f = 14.3, detrended, worst seed, with no device noise
   * - jitter_ps
     - estimate
     - root-sum-square of jitter_random_ps and jitter_deterministic_ps (see Jitter estimate)
   * - jitter_random_ps, jitter_ring_pmos_ps, jitter_ring_nmos_ps, jitter_ring_tail_ps,
       jitter_ring_summing_ps, jitter_pump_i_ps, jitter_pump_p_ps, jitter_reference_ps
     - estimate
     - rms output TIE from 100 kHz to 125 MHz at N.f = 14.3 of the random sources together and of each,
       from .noise and impulse sensitivity
   * - jitter_spice_analysis_s
     - bench
     - ngspice's analysis time of the jitter estimate's runs, which is wall-clock time (printed as
       jitter_spice_cpu_s before commit ad2f24f)
   * - supply_pp_ps
     - edge
     - peak-to-peak output TIE of a 2 mV supply sine, less the same run without it, worst of 30
       frequencies from 1 to 100 MHz, at 2.5 and 4.5 GHz, after 1 us of settling
   * - lock_us
     - edge
     - the reference cycles from reset to the release of hold and preset in the logic's start-up
       sequence (``cpll.logic_ref.release_cycles``: bias wait, band search with the pump calibration
       beside it, bandwidth count, the preset tap's wait), and the settling from release at the
       calibrated trim and the preset tap that the logic picks until the output TIE at every reference
       edge stays within 20 ps of its mean over the last 100 cycles, worst over the ratio rows and four
       phases at release
   * - bw_agreement_pct
     - both
     - the linear -3 dB point over the edge-by-edge one, less one, at N = 14
   * - w_ps, skew_ps
     - box run
     - W and the path skew, as measured for the parameters
   * - w_over_tvco, w_over_tvco_min, w_over_tvco_max
     - box run
     - W over the VCO period at the box point, and the least and greatest over every loop of the bench
   * - np_charge_boxes
     - box run
     - np's mean charge a box at the lag where ni nets none, in np's unit boxes
       (cpll.box_measure.locked_charge)
   * - between_box_ni_fc, between_box_np_fc
     - box run
     - charge on each pump node between two boxes (positive into the node), from 100 ps after the rise
       of upb to 20 ps before the next reference or Div0 edge, with the mean current over the window's
       last VCO period counted for the rest of a 4 ns reference cycle. The largest of the three windows
       in magnitude is printed with its sign
   * - vpre_v, vpre_mid_offset_mv
     - preset
     - the preset voltage at the corner's temperature, and its distance from the middle of the window
       comparators' thresholds in the same run
   * - vpre_0c_v, vpre_mid_offset_0c_mv, vpre_105c_v, vpre_mid_offset_105c_mv
     - preset
     - the same at 0 and 105 °C
   * - model_spice_analysis_s, model_cpu_s
     - bench
     - ngspice's analysis time of the block simulations, which is wall-clock time (printed as
       model_spice_cpu_s before commit ad2f24f), and CPU time of the bench with its child processes

Each spur record is 16384 reference cycles (15.3 kHz bins, flat-top window) after 600 cycles of
settling, sampled 8 times a cycle. Tones come from the spectrum of :math:`e^{j\theta}`, where
:math:`\theta` is the ring phase less that of an ideal clock at N.f times 250 MHz, with no detrending.
Levels are taken against the unmodulated carrier, so a small tone of a radians peak reads a/2, and each
offset takes the louder of its two sides. A record whose least-squares phase line drifts more than 5
VCO cycles over its length is out of lock.

The band of the spur, supply and lock runs is the one the band search keeps (the band reaching the
frequency nearest mid-window). The lock runs start with vci at the preset tap that the logic picks
(``cpll.logic_ref.preset_tap``) from the band's 64-cycle count at the middle tap, which is the tuning
table's frequency at vpre_v over 64 reference cycles at ratio 10, rounded down. The tap's voltage is
vpre_v plus its distance from the middle tap times tap_step_v, both from the operating point of
loop_filter at the corner, and the frequency error that the tuning table gives there is converted to vci
through the locked point's :math:`K_{vco}`. The start-up sequence is counted, not simulated, and vci is
taken as settled on the tap when hold and preset are released. ``benches/model.py --lock-only`` measures
the blocks and runs this part alone, through the same function as the whole bench.

Failing seeds
~~~~~~~~~~~~~

A seed fails when any of its 21 runs (seven fractions, three cases) meets one of the causes below. The
bench prints each seed's raw ratios, codes and calibrated ratios on one line, and its figures and
causes on another.

.. list-table::
   :header-rows: 1

   * - Cause
     - Condition
   * - lost lock
     - a record out of lock, a divider that runs past its logic sequence, or no box that closes after
       the settling cycles
   * - boxes past W
     - a box after the settling cycles whose Div1 edge came later than the reference edge plus W
   * - bias
     - ri or rp (the pump replica loops' nodes) within 50 mV of a rail in the seed's operating point, or
       a calibrated up-to-sink ratio outside 0.25 to 4 on either pump
   * - calibration out of range
     - a raw ratio outside the pump trim's range on either pump, so that the search ends at code 0 or
       1023. The seed's runs still take the code that the search left
   * - no loop
     - an up-to-sink ratio that is zero or negative in the loop

When any seed fails, every tone figure prints 0.00 dBc, the loudest a sideband can be, and every gain
prints 0.00 dB. Failing seeds stay in every worst-of, and failing_seeds gives their number. A ps figure
that a run lacks prints 1000000.

Jitter estimate
---------------

jitter_ps is an estimate. Its random part is device noise from .noise at fixed bias points, carried to
the output by sensitivities that noiseless transients give, and its deterministic part comes from the
edge-by-edge runs. ngspice's devices are silent in a transient, so no transient gives random jitter. The
model bench runs it at the lock point of N.f = 14.3 (the band and vci that the tuning table gives for
3.575 GHz, the trim that the logic applies there), on nominal devices, after the seeds' spur runs.
``benches/model.py --jitter-only`` (make jitter) measures the blocks and runs the seeds at N.f = 14.3
alone before it. Every spectrum below is one-sided, in s²/Hz of output time-interval error x, and
integrated from 100 kHz to 125 MHz (``cpll.noise``).

Ring
~~~~

The ring bench's deck runs twice at the lock point for about 15 ns at a 2 ps maximum step, once as it
is and once with 20 charge kicks of 0.24 fC (20 µA for 12 ps). Each kick comes 2.382 ring cycles after
the last, so that the kicks' phases step by the golden ratio's fraction through the cycle. Two of every
three go on ph0 and the third on the tail rail (the ring's common source node vsr). A kick's timing
sensitivity h (s/C) is the lag of the kicked run's ph0 rising edges at the last edge before the next
kick less the lag before the kick, so the unkicked run takes out the summing node's settling.

Eight bias points are taken over the unkicked run's last cycle. At each, bench sources hold ph0 to ph7
and the tail rail at their values, and .noise (default solver, a summary per point) gives the drain
current noise of the two PMOS and the two NMOS devices whose drains are on ph0, sensed in the source that
holds ph0, that of the tail device, sensed in the source that holds the rail, and the current noise
referred to the summing node np. Each class's density is fitted as W + K/f below 1 GHz. A stage PMOS
feeds its node from the supply, so it sees the node's h. A stage NMOS moves its charge from the node onto
the tail rail, so it sees the node's h less the rail's. The tail device sees the rail's h. With
:math:`\langle\,\rangle` the mean over a cycle and n = 8 for the stage classes (n = 1 for the tail),

.. math::

   S_x(f) = n \, \frac{\langle h^2 W \rangle + \langle h \sqrt{K} \rangle^2 / f}{(2\pi f)^2}

so white noise enters through the rms of the effective ISF and flicker through its mean. A charge on
the tail rail is charge that the tail does not take from the stages, so the rail's h is flat at about
T/Q, with T the period and Q the tail's charge in a cycle (2.39 ps/fC at tt). Much of a charge on a
stage node ends on the rail, which gives the node's h a positive mean (1.28 ps/fC at tt), so an NMOS,
which moves charge between the two, sees a mean of about the same size and the opposite sign.

The summing node's current noise moves the frequency by Kicco through the pole of Cp and the diode, as
the proportional pump does:

.. math::

   S_x = \left(\frac{K_{icco}}{f_{out}}\right)^2 \frac{S_i}{(2\pi f)^2 \, |1 + j 2\pi f \tau|^2}

Pumps and DAC units
~~~~~~~~~~~~~~~~~~~

The model units deck (pfd_dac's 32 unit cells and loop_filter, every sink and both up sources on, the
pump nodes held at the lock point's vci and vnp) gives by .noise the current noise into each pump node.
The up source conducts for W in every reference cycle and in lock the sinks draw the same charge, so
each pump's density is scaled by W·fref. The proportional pump's noise takes the summing node's path
above, and the integral pump's noise charges Ci:

.. math::

   S_x = \left(\frac{K_{vco}}{C_i f_{out}}\right)^2 \frac{S_i}{(2\pi f)^4}

Reference buffer
~~~~~~~~~~~~~~~~

The kit buffer that a testbench feeds ref through (BUFx2 from a 100 Ω source, loaded by pfd_dac's gates
and idle switches on ref) is held by its input where its output crosses half the supply, and its output
noise integrated from 100 kHz to 1 THz over the slope of a 20 ps reference edge at its output gives an
rms edge jitter σ. Sampled once a reference cycle, it is white at σ²/(fref/2). Holding both stages at
full gain for the whole noise bandwidth, where a real edge passes through in a few picoseconds, makes
this figure err high.

Loop and total
~~~~~~~~~~~~~~

Ring and pump noise reach the output through :math:`|1 - H|^2 = |1/(1 + L)|^2` and the reference's
through :math:`|H|^2`, with L the linear part's loop at N.f = 14.3 in the lock band at the calibrated
trim (``cpll.linear``). jitter_random_ps is the root-sum-square of the sources, and jitter_ps that of
jitter_random_ps and the deterministic part. The deterministic part is jitter_deterministic_ps, the
worst of the 30 seeds' edge-by-edge runs at fraction 0.3 with DWA and swapping on: quantization after
the box, unit mismatch after DWA, the 5 ps skew after swapping, the pump calibration's residual and the
reference spur. The bench prints that seed and its tones. The noise runs themselves use no seed.

Not in the estimate: the divider and the retiming flops, pfd_dac's own stages after ref, the output
buffers, and the correlation between the noise of devices that share a bias.

The figures below come from ``CPLL_CORNER=<corner> python3 benches/model.py --jitter-only`` (what make
jitter runs) on commit d4de681, one standalone run at each corner. The block simulations are
transistor-level, the noise runs are schematic on nominal devices, and every figure is an estimate.

.. list-table:: Jitter estimate by source, 100 kHz to 125 MHz at N.f = 14.3 (ps rms, estimate, model)
   :header-rows: 1

   * - Source
     - tt
     - ss
     - ff
   * - ring stage PMOS (jitter_ring_pmos_ps)
     - 0.943
     - 1.002
     - 0.812
   * - ring stage NMOS (jitter_ring_nmos_ps)
     - 0.945
     - 0.987
     - 1.069
   * - ring tail device (jitter_ring_tail_ps)
     - 1.236
     - 1.204
     - 1.103
   * - ring summing node (jitter_ring_summing_ps)
     - 11.177
     - 11.052
     - 10.336
   * - integral pump and units (jitter_pump_i_ps)
     - 3.007
     - 2.327
     - 3.187
   * - proportional pump and units (jitter_pump_p_ps)
     - 2.180
     - 1.912
     - 2.209
   * - reference buffer (jitter_reference_ps)
     - 0.507
     - 0.750
     - 0.376
   * - random, root-sum-square (jitter_random_ps)
     - 11.928
     - 11.628
     - 11.182
   * - deterministic, worst of 30 seeds (jitter_deterministic_ps)
     - 1.661 (seed 1)
     - 1.347 (seed 1)
     - 2.039 (seed 1)
   * - jitter_ps
     - 12.043
     - 11.706
     - 11.366

.. list-table:: Sensitivities and densities behind the ring's figures (same runs)
   :header-rows: 1

   * - Quantity
     - tt
     - ss
     - ff
   * - h of ph0, rms and mean (ps/fC), 14 kicks
     - 1.952, 1.275
     - 1.996, 1.186
     - 1.633, 0.967
   * - h of the tail rail, rms and mean (ps/fC), 6 kicks
     - 2.392, 2.392
     - 2.264, 2.263
     - 2.080, 2.079
   * - pumps' share of the reference cycle (W fref)
     - 0.1080
     - 0.1076
     - 0.1092
   * - reference buffer, rms an edge (fs), edge slope (V/ns)
     - 1002, 153.5
     - 1546, 100.7
     - 667, 205.4
   * - jitter_spice_cpu_s
     - 65.1
     - 67.5
     - 94.6

Seed 1 has the largest deterministic TIE at every corner, with the loudest reference tone of the seeds
(-44.69 dBc at tt) and a fractional tone of -43.94 dBc at 75 MHz. The summing node's noise is the
largest source at every corner (doc/failures.rst, Random jitter estimate over its limit), and most of
its power at the output lies between about 3 and 30 MHz (doc/plots/phase_noise_tt.png).

.. image:: plots/phase_noise_tt.png

A whole model bench run at tt (``CPLL_CORNER=tt python3 benches/model.py``, standalone, commit c03f712)
printed the same jitter_ps, 12.043, with jitter_spice_cpu_s 66.2 and model_cpu_s 632.3, and its other
rows as in Results. The estimate's own simulations take 65 to 95 CPU-seconds a corner (jitter_spice_cpu_s): the two ring
transients 44 to 54, the pump .noise 3 to 36 (at ff its operating point needs the second setting), the
ring .noise 9 to 14 and the buffer 1. In the model bench they run after the spur runs, whose seeds at
fraction 0.3 give the deterministic part, so they are all that the estimate adds to the bench.


Results
-------

The figures below come from runs of the model bench outside signoff on the circuits with the pump
trims, the calibration box and the tracking W, one at each of tt, ss and ff, with KP_TARGET at 125/256.
The block simulations are transistor-level. At tt and ss the model part was run a second time on the
saved block measurements, after the edge-by-edge bandwidth began to subtract the unmodulated run, and
the table gives that second run's model figures. At ff the run is whole. Those runs came before the
jitter estimate, whose figures are in Jitter estimate.

.. list-table:: Model bench at tt/ss/ff with both calibrations (model)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - bw_min_mhz
     - 17.256
     - 17.388
     - 18.076
     - at least 16
   * - bw_max_mhz
     - 22.034
     - 23.196
     - 22.779
     - at most 24
   * - pm_min_deg
     - 57.65
     - 63.19
     - 48.25
     - at least 50
   * - spur_dbc
     - -23.83
     - -27.20
     - -23.55
     - at most -35
   * - dwa_gain_db
     - 6.99
     - 8.72
     - 8.78
     - at least 10
   * - swap_gain_db
     - -0.63
     - -3.03
     - -3.03
     - at least 10
   * - supply_pp_ps
     - 9.00
     - 21.17
     - 28.29
     - at most 80
   * - lock_us
     - 1.7240
     - 1.9560
     - 1.6480
     - at most 2
   * - failing_seeds
     - 0
     - 0
     - 0
     -
   * - box_overflow_count
     - 0
     - 0
     - 0
     -
   * - spur_reference_dbc
     - -40.95
     - -47.38
     - -39.59
     -
   * - tie_within_cycle_pp_ps
     - 10.714
     - 7.354
     - 13.088
     -
   * - bwcal_failures
     - 0
     - 0
     - 0
     -
   * - kp_target_centre
     - 0.4922
     - 0.4883
     - 0.4688
     -
   * - w_over_tvco (least, greatest)
     - 1.545 (1.363, 1.819)
     - 1.539 (1.314, 1.878)
     - 1.562 (1.389, 1.838)
     -
   * - bw_agreement_pct
     - 16.61
     - 19.81
     - 10.91
     -
   * - model_spice_cpu_s
     - 1007.8
     - 542.5
     - 869.5
     -
   * - model_cpu_s
     - 1099.5
     - 633.2
     - 926.6
     -

model_cpu_s is that of the whole first run at each corner. The second model part took 90.4 and 92.1
CPU-seconds at tt and ss, and the box run alone took 535 CPU-seconds at tt.

With the shorter start-up (24-cycle search counts, the preset tap from the kept band's count, release
366 reference cycles after run) lock_us is 1.644, 1.760 and 1.600 µs at tt, ss and ff, against 1.724,
1.956 and 1.648 in the table above (``CPLL_CORNER=<corner> python3 benches/model.py --lock-only``, model,
standalone runs at ss and tt on commit 64a6ec8 and at ff on commit e852630, whose div-domain sequences are
the same). The worst row is N.f = 10.3 in band 0 at each corner:

.. list-table:: Lock from reset by ratio row, settling after the release (ns), preset tap in brackets (model)
   :header-rows: 1

   * - N.f
     - tt
     - ss
     - ff
   * - 10.3
     - 180 (1)
     - 296 (4)
     - 136 (0)
   * - 12.5
     - 164 (2)
     - 240 (2)
     - 108 (0)
   * - 14.3
     - 144 (2)
     - 240 (3)
     - 96 (0)
   * - 16.7
     - 132 (2)
     - 228 (3)
     - 88 (1)
   * - 17.9
     - 112 (1)
     - 180 (2)
     - 84 (1)
   * - lock_us
     - 1.644
     - 1.760
     - 1.600
   * - model_cpu_s of the run
     - 773.3
     - 314.6
     - 1336.2

At ff the middle tap lies far from every row (the ring's gain is highest there), so the preset takes the
lowest or next-to-lowest tap, and band 0 at N.f = 10.3 still starts 3.30% fast from tap 0. At ss the
same row starts 0.62% slow from tap 4, where the middle tap left it 7.46% slow. The ff run's box run
stopped on a NaN at a 2 ps step and went through at 3 ps, which is most of its CPU.

.. list-table:: Calibrations in the same runs (model, from transistor-level block simulations)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - raw up-to-sink ratio over 30 seeds, ni
     - 0.806 to 1.152
     - 0.863 to 1.119
     - 0.788 to 1.167
   * - raw up-to-sink ratio over 30 seeds, np
     - 0.778 to 1.153
     - 0.824 to 1.116
     - 0.760 to 1.170
   * - calibrated ratio, ni
     - 0.9990 to 1.0028
     - 0.9995 to 1.0029
     - 0.9989 to 1.0028
   * - calibrated ratio, np
     - 0.9969 to 1.0013
     - 0.9968 to 1.0008
     - 0.9971 to 1.0010
   * - pump trim LSB, ni and np
     - 0.656%, 0.653%
     - 0.651%, 0.649%
     - 0.658%, 0.655%
   * - d/n0 over bands 0 to 7
     - 0.451 to 0.500
     - 0.389 to 0.483
     - 0.500 to 0.536
   * - trims after the count, bands 0 to 7
     - 3 4 5 6 7 7 8 10
     - 3 5 6 7 9 10 12 14
     - 2 3 4 4 5 5 6 7

Every seed calibrates inside the trim's range at every corner, no box overflows, and the bandwidth rows
are met at the three corners with one KP_TARGET. Each corner alone would be centred by 0.469 to 0.492,
and 125/256 keeps the farther extreme nearest 20 MHz over the three (17.26 to 23.20 MHz). The spread
within a corner comes mostly from the rows of one band at different vci, whose gamma the count at the
preset voltage does not see.

The phase margin row misses at ff, 48.25 degrees at N.f = 17.9 in band 3 (vci 0.303 V), and the rows
of bands 2 to 5 at 16.7 and 17.9 lie between 48 and 52 degrees there. The linear part as built gives
49.16 degrees at the same point.

The spur, dwa_effect and swap_effect rows are unmet at every corner. The loudest tone is at fraction
0.0013, 0.32 MHz from the carrier, in every seed. The box run's charge per k is not straight (on ni
-1.35, -2.20 and -0.81 unit boxes at k = 0, 16 and 32 at tt), and at that fraction the requantized code
sweeps k slowly, so the bend appears as a tone inside the loop's bandwidth. With the same loops and the
per-code charge set flat, that fraction reads -45.9 dBc on the nominal die and at most -42.5 dBc over
the 30 seeds at tt, against -28.0 and -23.8 dBc as measured (model part alone, on the tt block
measurements above). Because neither DWA nor swapping changes the per-code charge, their gains stay
under 10 dB.

These figures are those of the signoff run of commit 9cdbcb2, whose box run was at 4 ps with hold
rising inside the last box. Both had bent the per-code charge (doc/failures.rst, Fractional spur after
the pump calibration). Standalone runs of the model bench on the design with the box at 2 ps give:

.. list-table:: Spur rows after the box fix (model, standalone runs)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - box charge per k on ni, k = 0, 16, 32 (unit boxes)
     - -1.611, -1.690, -1.626
     - 1.200, 1.048, 1.031
     - -2.715, -2.878, -2.626
   * - spur_dbc
     - -39.77
     - -39.04
     - -35.54
   * - dwa_gain_db
     - 21.81
     - 19.30
     - 17.66
   * - swap_gain_db
     - 7.79
     - 8.38
     - 6.43
   * - pm_min_deg
     - 57.48
     - 63.21
     - 48.99

With the per-code charge flat, the largest tone with DWA and swapping on is at tt a tone at 125 MHz
near fraction 0.5 (seed 26) and at ss the fractional tone at 0.34 MHz (seed 18). With the unit
mismatch in place, turning swapping off raises the largest tone to the skew's by about 8 dB only. The
swap_effect row names the skew as the impairment, so swap_gain_db is now taken on the nominal die with
the 5 ps skew alone, and the fall with the unit mismatch added is printed beside it as
swap_gain_mismatch_db, judged seed by seed. In a standalone model bench run at tt on commit 71aa183,
the skew alone gives -32.73 dBc at 0.32 MHz (fraction 0.0013) with swapping off, and with swapping on
the largest tone is the one at 125 MHz near fraction 0.5, -43.30 dBc (-43.13 dBc with swapping off),
so swap_gain_db reads 10.57 dB. swap_gain_mismatch_db reads 7.79 dB there, at seed 26, whose largest
tone falls from -31.99 dBc at 15.7 MHz to the 125 MHz tone at -39.77 dBc. The other corners were not
run with the new figure.

