.. Figures of the whole make test run in a clean clone at commit 51b2aa3, as the
   README's results quote them. That run kept no values file, so the table gives
   the typical and the worst corner only; tcl/characteristics.tcl writes the
   min, typ and max table from the values file of a whole run.

.. list-table:: Electrical characteristics over the five corners, 16 dB and 8 dB cells extracted, the other cells from their schematics (the whole make test run in a clean clone at commit 51b2aa3)
   :header-rows: 1

   * - parameter
     - conditions
     - typ (tt)
     - worst
     - worst at
     - unit
   * - Insertion loss, reference state
     - 8.4 GHz
     - 7.67
     - 8.71
     - slow_hot
     - dB
   * - RMS amplitude error, 64 states
     - worst point 7.6 to 9.1 GHz, after trim
     - 0.058
     - 0.101
     - slow_hot
     - dB
   * - RMS amplitude error, 64 states
     - worst point 7.6 to 9.1 GHz, trim code 100
     - 0.125
     - 0.340
     - slow_cold
     - dB
   * - Return loss, both ports, 64 states
     - 7.6 to 9.1 GHz, least
     - 12.72
     - 11.58
     - slow_cold
     - dB
   * - Insertion-phase deviation from state 0
     - 8.4 GHz, peak over 64 states
     - 1.42
     - 7.01
     - fast_hot
     - deg
   * - Gain change at +3 dBm available, state 0
     - 8.4 GHz, from -20 dBm
     - 0.040
     - 0.069
     - slow_hot
     - dB
   * - Gain change at +3 dBm available, state 63
     - 8.4 GHz, from -20 dBm
     - 0.026
     - 0.050
     - slow_hot
     - dB
   * - Input third-order intercept
     - 8.4 GHz, worst of states 0 and 63
     - 26.7
     -
     - tt only
     - dBm
   * - Settling of S21 after the LEN fall, within 0.1 dB
     - whole circuit, state 0 to 63 and back
     - 5.3
     - 8.0
     - slow_cold
     - ns
   * - Supply current, CLK stopped
     - 1.2 V
     - 1.2
     -
     - tt only
     - uA
   * - Model against transistors, S21 magnitude
     - 8.4 GHz, largest difference
     - 0.058
     - 0.060
     - slow_cold
     - dB
