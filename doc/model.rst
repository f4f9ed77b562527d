Loop model
==========

The loop model (package ``cpll`` under model/) has a linear part, which gives the bandwidth and phase
margin rows, and an edge-by-edge part, which gives the spur, supply and lock rows. Both take their
parameters from block simulations that the model bench (benches/model.py) runs at the same corner, and
the edge-by-edge part replays the sequences of the real div-domain logic. No block figure is written
into the model.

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

bw_min_mhz, bw_max_mhz and pm_min_deg are the least and greatest of these over the ratios 10.3, 12.5,
14.3, 16.7 and 17.9, in every band whose tuning curve reaches the ratio inside the vci window, at the
ratio's locked vci and with the trim that the logic applies to that band (the reset value of its trim
table, TRIM_DEFAULT in rtl/cpll_ctrl.sv).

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

The events of a box are:

.. list-table::
   :header-rows: 1

   * - Event
     - Action
   * - Reference edge
     - the up sources of both pumps start
   * - Div0 edge
     - the units selected by sel start (its popcount is k)
   * - Div1 edge
     - the other 32 - k units start
   * - Reset, at the later of the reference edge plus W and Div1
     - every source and sink stops, and the per-code charge of k is added to both nodes

A Div0 edge that comes while a box is still open is dropped with its Div1, as the tri-state PFD drops
it, which covers acquisition. The divider's count after edge m is the ratio that the logic presents at
edge m, and box m uses the sel and swap presented at edge m. With that alignment the requantized code
cancels the lag of the same edge to within two units, which the tests check on the RTL's own sequences.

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
bw_agreement_pct, which was 12 to 18% over the corners, and a linear delay near 1 ns instead of 2 ns
matched the edge-by-edge part within 2% at tt. The rows keep the half-period delay.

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
   * - unit sinks of both pumps
     - operating points of benches/model_units.sp (loop_filter and the 32 pfd_dac unit cells held on), at
       the nominal trim over five vnp points, over all 16 trim codes, and for 30 fixed seeds of delvtrand.
       Each is scaled by the box run's charge per unit of lag over the operating point's unit current
   * - up current
     - the box run's up-to-sink ratio on ni, plus each seed's change of the operating-point ratio
   * - per-cycle charge on np
     - the box run's np charge where ni nets none (cpll.box_measure.locked_charge), carried as a higher
       up-to-sink ratio on np
   * - W
     - the width of the up pulse in the box run
   * - per-code charge
     - the box run's charge per k (k = 0, 16 and 32) less its mean, interpolated over k
   * - path skew
     - the Div0 delay after the retiming clock with swap = 1 less that with swap = 0 in the box run. The
       spur rows use the specification's 5 ps instead, and the measured skew is printed beside them

The box run is the pump block's box bench (benches/box.py) at its lock point, with k stepped by 16 to
keep it short. The ratio rows, the fractions, the seeds and the supply frequencies are those of the
specification's rows.

Model bench
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - Part
     - Definition
   * - bw_min_mhz, bw_max_mhz
     - linear
     - least and greatest -3 dB bandwidth over the ratio rows and every band reaching each
   * - pm_min_deg
     - linear
     - least phase margin over the same points
   * - spur_dbc
     - edge
     - largest tone more than 100 kHz from the carrier, reference spur included, over the five fractions
       at N = 14 and 30 seeds, with DWA and swapping on and a 5 ps skew. The record is 16384 reference
       cycles (15.3 kHz bins, flat-top window) after 600 cycles of settling, sampled 8 times a cycle
   * - dwa_gain_db, swap_gain_db
     - edge
     - spur_dbc with DWA (or swapping) turned off less spur_dbc
   * - supply_pp_ps
     - edge
     - peak-to-peak output TIE of a 2 mV supply sine, less the same run without it, worst of 30
       frequencies from 1 to 100 MHz, at 2.5 and 4.5 GHz, after 1 us of settling
   * - lock_us
     - edge
     - bias start (0.05 us), the band search of the architecture's Logic section (272 reference cycles),
       and the settling from release until the output TIE at every reference edge stays within 20 ps of
       its mean over the last 100 cycles, worst over the ratio rows and four phases at release
   * - jitter_deterministic_ps
     - edge
     - rms output TIE from 100 kHz to 125 MHz at N.f = 14.3, worst seed, with no device noise
   * - bw_agreement_pct
     - both
     - the linear -3 dB point over the edge-by-edge one, less one, at N = 14

The band of the spur, supply and lock runs is the one the band search keeps (the band reaching the
frequency nearest mid-window). The lock runs start with vci at mid-window, where the preset puts it,
and the frequency error that the tuning table gives there, through the locked point's :math:`K_{vco}`.

Results
-------

The figures below are model figures from ``signoff sim signoff/cpll.toml model --corner tt,ss,ff``, run
on the committed blocks with the logic's trim table 0x87766543 (bands 0 to 7 at 3, 4, 5, 6, 6, 7, 7, 8).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - bw_min_mhz
     - 17.25
     - 15.42
     - 18.87
     - at least 16
   * - bw_max_mhz
     - 21.27
     - 21.39
     - 23.88
     - at most 24
   * - pm_min_deg
     - 56.59
     - 61.50
     - 50.92
     - at least 50
   * - spur_dbc
     - +2.87
     - -12.53
     - +8.11
     - at most -35
   * - dwa_gain_db
     - 0.61
     - -0.01
     - 0.65
     - at least 10
   * - swap_gain_db
     - 0.56
     - 0.00
     - 0.34
     - at least 10
   * - supply_pp_ps
     - 10.25
     - 23.40
     - 30.10
     - at most 80
   * - lock_us
     - 1.370
     - 1.558
     - 1.294
     - at most 2
   * - spur_fractional_dbc
     - +2.87
     - -39.63
     - +8.11
     -
   * - jitter_deterministic_ps
     - 4.63
     - 1.86
     - 8.24
     -
   * - bw_agreement_pct
     - 14.0
     - 15.8
     - 9.7
     -

The least bandwidth is band 5 at N.f = 17.9 at ss, which its trim code cannot centre at ss and ff at
once. The spur figures are set by the pumps' up-to-sink ratios under mismatch: where a seed's integral
ratio puts the static lag plus one VCO period beyond W, the box no longer cancels the quantization error
(tt and ff). Elsewhere np's reference spur dominates (ss). With the reference harmonics left out at ss,
DWA lowers the largest tone by 25.6 dB and swapping by 7.4 dB.
