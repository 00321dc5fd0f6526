Crossings
=========

Each block's shortest bench was run once at four crossings of the corners: slow devices at 125 C and fast devices at -40 C, each with their own passives (ss_hot, ff_cold), and passives against devices at the cold and hot ends (ss at -40 C with resistors and capacitors low, ss_rc_low, and ff at 125 C with both high, ff_rc_high). The runs are schematic simulations made by ``make record-crossings``. The bandgap, bias, overvoltage, start-up, skip comparator, balance comparator, logic and comparator supply-current benches are kept in ``doc/records/crossings.txt``; that run was stopped to leave the machine to the sign-off run, and the offset-range, sample-and-hold and passive benches were run afterwards by the same target into ``doc/records/crossings_more.txt``.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_cold
     - ss_rc_low
     - ff_rc_high
     - Requirement
   * - VREF (V)
     - 1.1989
     - 1.1956
     - 1.1979
     - 1.1958
     - 1.2 V within 1.5%
   * - Bias current spread from 2 to 4.8 V (%)
     - 43
     - 234
     - 237
     - 99
     - within 10%
   * - PGOOD rising / falling (V)
     - 2.26 / 2.03
     - 2.12 / 1.95
     - 2.34 / 2.13
     - 1.99 / 1.80
     - 2.2 / 2.0 V, under the passive level at 10 mA
   * - OV rising / falling (V)
     - 4.18 / 4.09
     - 4.20 / 4.10
     - 4.22 / 4.12
     - 4.16 / 4.07
     - 4.05 to 4.4 V
   * - OV delay, 100 mV step (ns)
     - 26.3
     - 15.0
     - 15.3
     - 26.3
     - about 25 ns
   * - pre_skip rising (V)
     - 3.44
     - 3.44
     - 3.45
     - 3.42
     - about 3.45 V
   * - Skip comparator trip / hysteresis (V / mV)
     - 3.305 / 9.6
     - 3.305 / 10.3
     - 3.304 / 10.2
     - 3.306 / 9.8
     - 10 mV
   * - Skip comparator delay, rise / fall (ns)
     - 21.5 / 23.4
     - 19.8 / 20.8
     - 19.5 / 20.2
     - 21.9 / 23.7
     - at most 30 ns
   * - Balance thresholds (mV)
     - -60.5 / 60.7
     - -59.9 / 60.0
     - -59.5 / 59.5
     - -61.0 / 61.5
     - plus and minus 60 mV
   * - Logic bench errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Offset per VEA, P / N (mV/mV)
     - 0.284 / 0.293
     - 0.301 / 0.318
     - 0.298 / 0.317
     - 0.286 / 0.295
     - about 0.3
   * - Sample-and-hold injection, P / N (mV)
     - -5.8 / 7.1
     - -9.2 / 12.0
     - -8.2 / 10.9
     - -6.4 / 7.9
     - under 0.5 ns of equivalent delay
   * - VEA droop over 10 us, P / N (mV)
     - 0.09 / 0.33
     - 0.11 / 0.07
     - 0.12 / 0.08
     - 0.09 / 0.32
     - under 2 mV
   * - Passive level, 2.3 V link, 1 mA (V)
     - 3.29
     - 3.37
     - 3.25
     - 3.42
     - at least 2.9 V

Two cases miss at the crossings and are listed in ``signoff/pending``. The first bias cell's current follows VOUT far more than at the main corners, because its start-up pull-up injects into the core (E9). PGOOD rises at 2.34 V at ss_rc_low, because the detector's reference current comes from a 2 Mohm resistor that is low there while the device is slow, so its margin to the passive level at 10 mA (2.355 V at ss_cold) shrinks to about 0.01 V; the passive bench at the crossings ran at 1 mA only, so the 10 mA level there was not run. The OV delay at ss_hot and ff_rc_high is 1.3 ns over its aim of about 25 ns; the whole-circuit peak rows run at the main corners only.
