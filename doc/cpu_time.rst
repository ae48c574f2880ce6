CPU time
========

CI is budgeted as a ratio to the first cut's CPU time (commit 0ecff3c),
measured on one machine: the whole CI may take at most 40 % of it. Every
figure below was taken on this project's 8-core development machine, one
ngspice thread a run. CPU time is user plus system time from
``/usr/bin/time`` or the shell's ``times``, so it counts every ngspice run
and the sign-off tool itself. It still grows by 10 to 30 % when the machine
is fully loaded, so the two trees were timed one after the other under the
same load where the table says so.

Benches
-------

One run at tt, first cut against now. The small benches were timed by
``signoff sim signoff/downconverter.toml BENCH --corner tt`` in a clone at
0ecff3c and then in this tree, one after the other. The first cut's trim and
channel were timed alone in that clone. The present trim and channel were not
timed alone on the final tree, because those runs were stopped to give CI the
machine. Their figures are from the reference comparison below, on the decks
as they are now but with the cells of an earlier tree (schematic core), and
the channel's 19.5 ns figure is scaled from a 24.5 ns run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI, first cut / now
     - CPU s at 0ecff3c
     - CPU s now
     - Settings now
   * - ``trim``
     - 16 / 16
     - 1085 (26 ns)
     - 695 (24.5 ns), on the reference snapshot below
     - gear, reltol 2e-4
   * - ``channel``
     - 4 / 4
     - 1593 (26 ns)
     - 1456 at 24.5 ns on the reference snapshot, about 1160 at 19.5 ns
     - gear, reltol 1e-4
   * - ``trim_late_lo``
     - 1 / 1
     - at least 1016 (36 ns)
     - not timed alone (34.5 ns)
     - gear, reltol 2e-4
   * - ``p1db``
     - 1 / 1
     - 650
     - not timed again
     - gear, reltol 1e-4, deck unchanged
   * - ``settle``
     - 1 / 1
     - 138
     - 150
     - gear, reltol 1e-4
   * - ``lo_codes``
     - 2 / 2
     - 95
     - 112
     - gear, reltol 1e-4
   * - ``lo_pass``
     - 4 / 4
     - 38
     - 44
     - gear, reltol 1e-4
   * - ``bias_step``
     - 4 / 4
     - 15
     - 17
     - gear, reltol 1e-4
   * - ``lna_cm``
     - 4 / 4
     - 11
     - 14
     - gear, reltol 1e-4
   * - ``mixer_if``, ``mixer_op``, ``headroom``, ``lna_ac``, ``lna_noise``,
       ``sar_reset``
     - about 14 / about 16
     - 2 to 8 each
     - 2 to 10 each
     - gear, reltol 1e-4
   * - ``core`` (``signoff/gilbert_core.toml``)
     - 0 / 4
     -
     - 11
     - gear, reltol 1e-4
   * - ``headroom``, ``lo_codes``, ``settle`` (``signoff/crossed_corners.toml``)
     - 0 / 4
     -
     - 234 for the configuration's runs
     - gear, reltol 1e-4

Benches added with the model and the SAR's flow were timed alone before they
joined CI, each by ``/usr/bin/time`` or the shell's ``time`` around
``signoff sim`` (or ``make``) on this machine:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - CPU s of one run
     - Contents
   * - ``model``
     - 4, and 2 more under its two faults (one at ss_hot each)
     - about 430 (433 at ff_cold and ss_hot, from one run of both)
     - ``lna_noise``, ``model_lo.sp`` (9 ns of LO path), ``comparator_noise.sp``,
       two model trims in Icarus, ``model_chain.sp`` (AC and 3 ns) and
       ``model_channel.sp`` (3 ns of the whole channel)
   * - ``sar_bench``
     - 1
     - 176
     - ``lna_noise``, ``model_lo.sp`` and ``comparator_noise.sp`` at tt, then
       37 checks in Icarus
   * - ``sar_flow``
     - 1
     - 227 (200 user, 27 system)
     - the OpenROAD flow and two timing sessions
   * - ``lna_cm``
     - 4, and 4 more under its fault
     - about 35
     - now with the LO driver and IF chain wired as in the channel (14 s
       before)
   * - ``trim_late_lo``
     - 0 (``make late-lo``)
     - 873
     - left CI, since ``sar_bench`` covers a late LO around the model

The ``trim`` and ``trim_late_lo`` runs now release reset 0.5 ns after the
start rather than 2 ns, and the channel ends 1.5 ns after ``done`` with its
gain window (18.5 to 19.5 ns) rather than at 26 ns. Its five tone gains at tt
move by at most 0.004 dB between the windows at 18.5 and 23.5 ns.

Settings against a reference
----------------------------

Each long bench's solver setting was held against a reference run of the
same deck at gear, reltol 1e-5, at tt and ss_hot. A setting passes when every
figure stays within 1 % of the reference, or 0.1 dB for a gain. The runs used
nominal devices (no mismatch sample) and the schematic core of the time, so
the channel's tt and ss_hot rows differ by more than the corner alone.

.. list-table:: ``trim`` (24.5 ns), swing in mV, CPU in s
   :header-rows: 1

   * - Setting
     - tt swing, code
     - ss_hot swing, code
     - CPU s at tt
     - Verdict
   * - gear, 1e-5 (reference)
     - 303.12, 10
     - 301.93, 17
     - 1996
     -
   * - trapezoidal, 5e-4
     - 302.66, 10
     - 301.01, 17
     - 423
     - within 0.3 %, but stopped with 'timestep too small' in the LO
       pass-through pair at 15.1 ns on two of four mismatch samples at
       ss_hot
   * - trapezoidal, 5e-4, step cap 1 ps
     - 302.16, 10
     - 299.59, 17
     - 375
     - within 0.8 %, not kept because the 0.4 ps cap already failed
   * - trapezoidal, 5e-4, xmu 0.4
     - 309.59, 12
     - 299.38, 19
     - 334
     - code moved by 2, and still stopped on the failing sample
   * - gear, 2e-4
     - 301.51, 10
     - 299.09, 17
     - 695
     - within 0.94 %, and ran the failing sample to the end; kept

KLU, ngspice's other sparse solver (``option klu`` before ``tran``), was
tried on the kept setting. The trim at tt with no mismatch sample took 708
CPU seconds against 730 with the default solver, the two runs side by side
on a loaded machine, with every figure equal to the printed digit (swing
278.18 mV, code 18, 9 clocks). A 3 % gain can't be told from the noise of
one pair, so KLU was not kept.

``done_clocks`` is 9 throughout, and the idle gap ``cm_gap_mv`` stays within
0.04 mV of the reference. The trip gap ``trip_gap_mv``, which no row holds and
which sits near zero, moves by up to 0.47 mV (gear at 2e-4, ss_hot). That is
about a tenth of one code's detector step, and it is judged against that step
rather than against its own size.

.. list-table:: ``channel``, tone gains in dB at 75, 78, 82, 86 and 90 GHz
   :header-rows: 1

   * - Setting
     - tt
     - ss_hot
     - CPU s at tt (24.5 ns)
     - Verdict
   * - gear, 1e-5 (reference)
     - 27.83, 26.28, 25.40, 25.67, 26.73
     - 21.04, 20.38, 20.53, 21.37, 21.95
     - 3129
     -
   * - trapezoidal, 1e-3
     - 27.72, 26.21, 25.40, 25.76, 26.87
     - 20.98, 20.36, 20.58, 21.46, 21.97
     - 600
     - 0.15 dB high at 90 GHz, tt
   * - trapezoidal, 5e-4
     - 27.73, 26.21, 25.40, 25.75, 26.87
     - 20.99, 20.36, 20.58, 21.45, 21.97
     - 552
     - 0.14 dB high at 90 GHz, tt; the trapezoidal rule also stopped the
       trim runs, which share the LO path
   * - gear, 2e-4
     - 27.68, 26.17, 25.38, 25.73, 26.83
     - not run
     - 1259
     - 0.14 dB low at 75 GHz, tt
   * - gear, 1e-4
     - 27.75, 26.22, 25.39, 25.71, 26.79
     - 20.99, 20.35, 20.54, 21.40, 21.92
     - 1456
     - within 0.08 dB; kept

Whole CI
--------

.. list-table::
   :header-rows: 1

   * - Run
     - CPU minutes
     - Wall time
   * - first cut, ``.ci/run`` of 0ecff3c in a fresh clone, beside other work
     - 266 measured, about 291 with whole channel runs
     - 129 min
   * - ``.ci/run`` of 9472085 in a fresh clone, beside other runs for
       its first 20 minutes
     - 355
     - 68 min
   * - ``.ci/run`` of 9cd1f47 in a fresh clone, alone, stopped after the
       channel configuration (the drawn core's configuration, about 3 CPU
       minutes, did not run)
     - 341
     - 59 min
   * - ``.ci/run`` of 4304c0b in a fresh clone, with the model, the SAR
       bench and flow, and two faults on the model bench; one ``make
       crossings`` channel run beside it for its first 25 minutes
     - 391
     - 76 min
   * - ``.ci/run`` of f84aaa0 in a fresh clone, alone, with the DAC-line
       row at ss_hot only
     - 387
     - 60 min

The first cut's four channel runs were stopped by their 90-minute time-out
after about 1220 CPU seconds each, because the machine was shared. A whole
channel run at tt takes 1593 CPU seconds, so the first cut's CI is about
291 CPU minutes here. The last whole run took 355 CPU minutes, and the run
of 9cd1f47 took 341 CPU minutes up to the drawn core's configuration, so the
whole CI is about 344 CPU minutes, 118 % of the first cut, against the 40 %
budget. Most of the rise is the trim at gear 2e-4 on the
extracted core (about 14 CPU minutes a run at ss_cold and ff_cold), the two
new configurations and the whole channel at gear 1e-4.

The run of 4304c0b took 391 CPU minutes, 134 % of the first cut. Its faults
took 24 minutes of wall time, because the sign-off tool runs them one corner
after another, and five of them were model runs of about 7 CPU minutes: one
for the code-31 row at ss_hot and four for the DAC-line row at every corner.
That row now runs at ss_hot only, its worst corner, which saves three model
runs. The run of f84aaa0 took 387 CPU minutes (133 %) and 60 minutes, with
7.6 minutes of faults. Its CPU time fell by less than three model runs. The
two runs were not timed side by side, the earlier one had a crossings run
beside it, and one bench's CPU seconds on this machine vary by 10 to 30 %
with its load, so the difference between them is not resolved.

The budget is not met. Four settings were tried and recorded above: the
trapezoidal rule on the trim (within 0.3 % and a fifth of the reference's
time, but it stops on two ss_hot samples), the trapezoidal rule on the
channel (0.14 dB off at 90 GHz), gear at 2e-4 on the channel (0.14 dB off
at 75 GHz) and the KLU solver on the trim (3 % faster, within noise). What remains is gear at 2e-4 on the trim, gear at 1e-4 on the
channel, the shorter runs, and the new configurations of the drawn core and
the crossed corners. The open item ``ci_cpu_budget`` in ``signoff/pending``
holds it.

Clock plan
----------

The clock plan changed the long benches' simulated time and the trim's
solver. The trim now ends one clock after done at the tenth edge (21 ns in
place of 24.5 ns), and the channel's gain window moved after done (20.75 ns
in place of 19.5 ns). ``settle`` runs at every corner (9 ns with a digital
flop for the code step), and ``comparator_timing`` is new.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - CPU s of one run at tt on this tree
     - Setting
   * - ``trim`` (21 ns)
     - 16
     - 445, two runs side by side (``signoff sim ... trim --corner tt
       --samples 2 -j 2``), beside one other run
     - trapezoidal, reltol 5e-4, trtol 0.5
   * - ``channel`` (20.75 ns)
     - 4
     - 1709, beside about ten other runs
     - gear, reltol 1e-4
   * - ``settle`` (9 ns)
     - 4, and 1 in ``crossed_corners``
     - 180 to 370, beside other runs
     - gear, reltol 1e-4
   * - ``comparator_timing`` (19.3 ns of the clock buffer and comparator)
     - 4
     - 11 to 19, timed alone before it joined CI
     - gear, reltol 1e-4, 5 ps step cap

The trim and channel figures are not timed one after the other against
ba19604 on an idle machine, so they are not a measured ratio, and the
machine was shared by the solver study below while they ran.

The rehearsal of ``.ci/run`` on a302e54 in a fresh clone took 384 CPU
minutes and 73 minutes of wall time, with four trim references and one
channel reference of the solver study running beside it for most of its
first 45 minutes. It stopped after the channel's configuration, because
``lo_pass`` still parked the detectors' bleed sinks for 100 uA, so the drawn
core's configuration (about 3 CPU minutes) did not run in it. Against the
391 and 387 CPU minutes of the last two whole runs, the shorter trim with the
trapezoidal rule about paid for the longer channel, the settle bench at four
corners and ``comparator_timing``. The budget is still not met, and
``ci_cpu_budget`` stays open.

Solver settings against a reference
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make solver-study`` runs the trim at every corner and mismatch sample with
its own setting, picks at each corner the sample whose search passed nearest
the trip (the least ``near_trip_mv``, the comparator's input gap at a
decision's strobe), and reruns that sample's deck at gear, reltol 1e-5. It
does the same for the channel at tt and ss_hot. ``scripts/solver_study.tcl``
writes the comparison tables below. The tables on this tree come from the
target's steps run one by one, with the references started corner by corner
as the trim runs finished, and compared afterwards with the script's
``-reuse`` option. A setting is kept when the swing stays
within 1 % and every gain within 0.1 dB, and when none of the 16 trim runs
stops.

The study ran on commit 7d2419e, which differs from the final tree by the
detector reference (1.6 V there, 1.65 V now). The trapezoidal rule at reltol
5e-4 and trtol 0.5 ran all 16 trim samples to the end, with done at the
tenth clock in every one, and CI has run the same setting on all 16 samples
of the final tree since. Against the reference, at the sample nearest the
trip at each corner (tt sample 1, ss_hot sample 2, ss_cold sample 2, ff_cold
sample 3), it kept every code and done clock, and the swing within 0.49 %
(ff_cold), 0.43 % (tt), 0.07 % (ss_hot) and 0.05 % (ss_cold). The two gaps
that sit near zero, ``trip_gap_mv`` and ``near_trip_mv``, differ by up to
0.44 mV, which the table marks outside the rule because each is judged
against its own small size. That is under a tenth of one code's step at the
detector (about 5 mV at ff_cold), and no code moved. Each reference took
2020 to 2440 CPU seconds.

.. include:: solver_study_trim.rst

The channel kept gear at reltol 1e-4. Against the reference at tt it stays
within 0.03 dB at every tone and in the ripple, and the trim code and swing
agree. The reference took 3061 CPU seconds. The channel at ss_hot was not
rerun against a reference on this tree.

.. include:: solver_study_channel.rst
