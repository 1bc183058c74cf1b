.. Written by doc/plots.py from build/signoff/rhota and build/signoff/rhota_core. Run the script again rather than edit.

doc/plots.py wrote the tables below from the sign-off run at commit 2f7abb6 in build/signoff/rhota (configuration rhota, SIGNOFF OPEN, values.csv of 2026-12-22 17:25 UTC). Min and max are taken over the corners tt, ss_cold, ff_hot and over every load, supply and sample that the row names. Typ is the figure at tt, or its range where tt has several loads or supplies.

Regulation
~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 9 12 9 12 7 12 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source
     - Bench
   * - Output error after trim, 0.1 to 5 mA
     - -0.11
     - 0.15 to 0.53
     - 0.79
     - -20 to 20
     - mV
     - extracted core
     - trim
   * - Search result against the closest code
     - 0
     - 0
     - 0
     - at most 1
     - codes
     - extracted core
     - trim
   * - Phase margin, 0.1 to 5 mA
     - 70.83
     - 70.83 to 79.02
     - 80.46
     - at least 45
     - deg
     - extracted core
     - loop
   * - Phase margin, no load
     - 63.94
     - 63.94
     - 66.88
     - at least 45
     - deg
     - extracted core
     - loop
   * - Gain margin, no load to 5 mA
     - 21.86
     - 21.86 to 25.54
     - 27.91
     - at least 10
     - dB
     - extracted core
     - loop
   * - Undershoot, 0.1 to 5 mA in 1 us
     - 82.012
     - 113.15
     - 139.25
     - at most 250
     - mV
     - extracted core
     - load_step
   * - PSRR at 100 kHz, 1 mA
     - 28.365
     - 29.641
     - 30.168
     - at least 20
     - dB
     - extracted core
     - psrr
   * - PSRR at 1 kHz, 1 mA
     - 57.82
     - 59.797
     - 59.797
     - at least 50 (stretch)
     - dB
     - extracted core
     - psrr
   * - Quiescent current, no load
     - 
     - 32.64
     - 
     - at most 80
     - uA
     - extracted core
     - quiescent
   * - Start-up peak, 100 us ramp, 1 mA
     - 1.2082
     - 1.2082
     - 1.21
     - at most 1.3
     - V
     - extracted core
     - startup
   * - Start-up time to within 20 mV, 1 mA
     - 60.81
     - 65.91
     - 74.15
     - at most 150
     - us
     - extracted core
     - startup
   * - Output after start-up, no load to 5 mA
     - -0.1
     - 0.15 to 0.48
     - 0.78
     - -20 to 20
     - mV
     - extracted core
     - startup
   * - VOUT peak, VIN ramped to 1.15 V and back
     - 1.2004
     - 1.2026 to 1.2058
     - 1.2179
     - at most 1.22
     - V
     - extracted core
     - dropout_ramp

Light load
~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 9 12 9 12 7 12 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source
     - Bench
   * - VOUT excursion, VIN 1.6 to 1.95 V in 1 us, no load to 5 mA
     - 10.107
     - 10.749 to 46.54
     - 61.465
     - at most 60
     - mV
     - extracted core
     - load_step
   * - VOUT excursion, VIN 1.95 to 1.6 V in 1 us, no load to 5 mA
     - 10.267
     - 10.627 to 34.998
     - 49.869
     - at most 60
     - mV
     - extracted core
     - load_step
   * - Undershoot, no load to 5 mA in 1 us
     - 170.19
     - 201.96
     - 221
     - at most 250
     - mV
     - extracted core
     - load_step
   * - Overshoot, 5 to 0.1 mA in 1 us
     - 36.39
     - 41.172
     - 42.603
     - at most 60
     - mV
     - extracted core
     - load_step
   * - Quiescent current, no load, no bleed
     - 
     - 32.64
     - 
     - at most 35
     - uA
     - extracted core
     - quiescent
   * - VOUT of the two no-load operating points, apart
     - 2.9e-05
     - 2.9e-05
     - 0.00089
     - at most 1
     - mV
     - extracted core
     - dc_states

Valid flag
~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 9 12 9 12 7 12 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source
     - Bench
   * - VALID in regulation, 0.1 to 5 mA
     - 0.99999
     - 1
     - 1
     - at least 0.9
     - of VIN
     - extracted core
     - flag
   * - VALID in regulation, no load
     - 0.99999
     - 1
     - 1
     - at least 0.9
     - of VIN
     - extracted core
     - flag
   * - VALID in dropout at 1.15 V
     - 5.5e-09
     - 3.1e-08
     - 5.4e-06
     - at most 0.1
     - of VIN
     - extracted core
     - flag
   * - VALID after VIN is ramped down to 1.15 V
     - 5.4e-09
     - 3.1e-08
     - 5.4e-06
     - at most 0.1
     - of VIN
     - extracted core
     - dropout_ramp
   * - VALID with the pass gate at VIN
     - -1.1e-08
     - -1.1e-08 to 2.3e-08
     - 3.8e-06
     - at most 0.1
     - of VIN
     - extracted core
     - flag
   * - VALID good with VOUT off by over 20 mV, start-up
     - 0
     - 0
     - 0
     - at most 0
     - us
     - extracted core
     - startup
   * - VALID delay after VOUT settles, start-up
     - 8.38
     - 14.6 to 26.12
     - 39.26
     - at most 50
     - us
     - extracted core
     - startup
   * - Detector current, input at mid-rail, IBDET 50 nA from the bench
     - 159.32
     - 166.29
     - 190.7
     - at most 400
     - nA
     - extracted detector
     - flag_idle
   * - VALID edges on a 10 ms gate ramp
     - 4
     - 4
     - 4
     - exactly 4
     - edges
     - extracted detector
     - detector_window
   * - VALID edges on that ramp, mismatch
     - 4
     - 
     - 4
     - exactly 4
     - edges
     - extracted detector
     - detector_window

Test mode
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 9 12 9 12 7 12 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source
     - Bench
   * - Smallest trim step, VOUT driven
     - 3.9825
     - 3.9934
     - 3.9934
     - at least 3.5
     - mV
     - schematic
     - divider
   * - Largest trim step, VOUT driven
     - 3.9978
     - 4.0045
     - 4.0187
     - at most 4.5
     - mV
     - schematic
     - divider
   * - Comparator kick on VTARGET, 1 kohm
     - 0.567
     - 0.649
     - 0.725
     - at most 1
     - mV
     - schematic
     - kick
   * - Wrong comparator decisions, 1 to 3 mV apart
     - 0
     - 0
     - 0
     - at most 0
     - decisions
     - schematic
     - comparator

Model and trim logic
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 9 12 9 12 7 12 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source
     - Bench
   * - Model against transistors, VOUT at 0.1 to 5 mA
     - 0.0002
     - 0.0002
     - 0.008406
     - at most 3
     - mV
     - model and extracted core
     - model
   * - Failed cases of the trim logic's testbench
     - 
     - 0
     - 
     - at most 0
     - cases
     - RTL in Icarus
     - logic
   * - Outputs unknown after reset
     - 
     - 0
     - 
     - at most 0
     - outputs
     - RTL in Icarus
     - logic
   * - Routing, DRC and antenna violations
     - 
     - 0
     - 
     - at most 0
     - violations
     - routed layout
     - flow
   * - Setup slack, slow and fast, 5% derate
     - 
     - 26.805
     - 
     - at least 0
     - ns
     - routed layout
     - flow
   * - Hold slack, slow and fast, 5% derate
     - 
     - 0.2682
     - 
     - at least 0
     - ns
     - routed layout
     - flow

Light load
~~~~~~~~~~

These figures are printed by the benches named and judged by no row. They lie outside the specification's load range and are given as limits of use.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Unit
     - Source
     - Bench
   * - PSRR at 100 kHz, no load
     - 5.1797
     - 5.4637
     - 4.664
     - dB
     - extracted core
     - psrr
   * - PSRR at 100 kHz, 0.1 mA
     - 15.548
     - 16.427
     - 14.171
     - dB
     - extracted core
     - psrr
   * - VALID good with VOUT over 50 mV off, line steps, no load to 5 mA
     - 0
     - 0.1575
     - 0.7
     - us
     - extracted core
     - load_step

Error before and after trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The output error against 1.200 V at 1 mA, in mV, from the trim bench (extracted core). Without mismatch, the error before trim is the bench's untrimmed_mv from each corner's command.log, and the error after trim is row trim_error. With mismatch, the 10 fixed-seed samples at each corner are rows untrimmed_error and trim_error_mismatch.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before trim
     - After trim
     - Before trim, 10 samples
     - After trim, 10 samples
   * - tt
     - 0.28
     - 0.28
     - -4.00 to 2.48
     - -3.32 to 2.48
   * - ss_cold
     - -0.04
     - -0.04
     - -4.88 to 2.25
     - -3.58 to 3.01
   * - ff_hot
     - 0.50
     - 0.50
     - -3.41 to 2.64
     - -3.09 to 2.64
   * - all corners
     - -0.04 to 0.50
     - -0.04 to 0.50
     - -4.88 to 2.64
     - -3.58 to 3.01

Over the 30 mismatch samples the standard deviation is 1.95 mV before trim and 1.57 mV after trim.

Area
~~~~

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
   * - rhota_core
     - 64,403 um2
   * - rhota_detector, inside rhota_core
     - 27,571 um2

The areas are the figures rhota_core.area_um2 and rhota_detector.area_um2 of build/signoff/rhota_core/report.json.
