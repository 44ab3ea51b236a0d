Bench times
===========

.. This file is written by tcl/bench_times.tcl from the logs of a whole signoff run.

Simulator time of each bench at the typical corner on one core, as ngspice
reports it ("Total analysis time"), from the whole run of ``make test`` in a
clean clone on an 8-core machine. The run took 632 s of wall time and
3698 s of CPU time in all, with every corner, the mismatch samples and the
planted faults.

.. list-table::
   :header-rows: 1

   * - bench
     - seconds at tt
     - budget
   * - smallsig
     - 48
     - 60
   * - compress
     - 4
     - 30
   * - function
     - 98
     - 120
   * - settle
     - 154
     - 120
   * - idd
     - 16
     - 60
   * - iip3
     - 26
     - 180

Over budget: settle. The design notes give the reason.
