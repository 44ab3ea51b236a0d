Bench times
===========

.. This file is written by tcl/bench_times.tcl from the logs of a whole signoff run.

Simulator time of each bench at the typical corner on one core, as ngspice
reports it ("Total analysis time"), from the whole run of ``make test`` in a
clean clone on an 8-core machine. The run took 2150 s of wall time and
9140 s of CPU time in all, with every corner, the mismatch samples and the
planted faults.

.. list-table::
   :header-rows: 1

   * - bench
     - seconds at tt
     - budget
   * - smallsig
     - 191
     - 60
   * - compress
     - 9
     - 30
   * - function
     - 291
     - 120
   * - settle
     - 439
     - 120
   * - idd
     - 21
     - 60
   * - iip3
     - 117
     - 180

Over budget: smallsig, function, settle. The design notes give the reason.
