CPU time
========

The plan estimated 3 ns of simulated time per CPU minute for the W-band
transients, 8 minutes for one trim run and 12 minutes for one channel run, and
about 230 CPU minutes for CI. The times below were measured on this project's
CI machine (8 cores), one ngspice thread a run, with other runs sharing the
machine.

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated
     - Time
     - How it was taken
   * - ``trim`` at tt, schematic
     - 26 ns
     - 7.3 min
     - ``signoff sim signoff/downconverter.toml trim --corner tt --samples 0``,
       wall time of the single-threaded ngspice run beside six others
   * - ``trim`` at tt, schematic, alone
     - 26 ns
     - 434 s CPU
     - the same bench timed by ``/usr/bin/time`` before the SAR's input
       bridge got one threshold
   * - ``channel`` at tt, schematic
     - 26 ns
     - 11.3 min
     - ``signoff sim signoff/downconverter.toml channel --corner tt``, wall
       time of the single-threaded ngspice run beside six others
   * - whole CI
     - every bench, every corner, 3 faults
     - 25.0 min wall, 159 CPU min
     - ``.ci/run`` of commit 0300f8c in a fresh clone with an empty HOME,
       timed by the shell's ``time``

The trim run simulates about 3.6 ns per CPU minute, as planned. The channel
run, with the LNA and the IF chain added, simulates about 2.3 ns per minute.
CI runs 16 trim samples, 4 channel runs and one late-LO trim of 36 ns, which
together take most of the 159 CPU minutes. CI stays within the 30 minutes
that the plan aims at, at 25 minutes on 8 cores.
