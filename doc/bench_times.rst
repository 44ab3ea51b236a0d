Bench times
===========

.. This file is written by tcl/bench_times.tcl from the logs of a whole signoff run.

Simulator time of each bench at the typical corner on one core, as ngspice
reports it ("Total analysis time", summed over the model bench's three decks),
from the whole run of ``make test`` in a
clean clone on an 8-core machine. The run took 3111 s of wall time and
14493 s of CPU time in all, with every corner, the mismatch samples and the
planted faults.

.. list-table::
   :header-rows: 1

   * - bench
     - seconds at tt
     - budget
   * - smallsig
     - 77
     - 60
   * - compress
     - 20
     - 30
   * - function
     - 955
     - 120
   * - settle
     - 608
     - 120
   * - idd
     - 34
     - 60
   * - iip3
     - 113
     - 180
   * - model
     - 275
     - 120

Over budget: smallsig, function, settle, model. The design notes give the reason.
