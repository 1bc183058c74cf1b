.. Written by doc/plots.py from build/signoff/rhota and build/signoff/rhota_core. Run the script again rather than edit.

doc/plots.py wrote the tables below from signoff run signoff/rhota.toml at commit db98d28 in build/signoff/rhota (configuration rhota, SIGNOFF PASS, values.csv of 2026-12-22 02:13 UTC). Min and max are taken over the corners tt, ss_cold, ff_hot and over every load, supply and sample that the row names. Typ is the figure at tt, or its range where tt has several loads or supplies.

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
     - 0.16 to 0.54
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
     - 71.61
     - 71.61 to 80.89
     - 81.96
     - at least 45
     - deg
     - extracted core
     - loop
   * - Phase margin, no load
     - 67.72
     - 67.72
     - 70.04
     - at least 45
     - deg
     - extracted core
     - loop
   * - Gain margin, no load to 5 mA
     - 23.19
     - 23.19 to 24.68
     - 25.81
     - at least 10
     - dB
     - extracted core
     - loop
   * - Undershoot, 0.1 to 5 mA in 1 us
     - 75.134
     - 103.36
     - 128.93
     - at most 250
     - mV
     - extracted core
     - load_step
   * - PSRR at 100 kHz, 1 mA
     - 28.479
     - 29.733
     - 30.234
     - at least 20
     - dB
     - extracted core
     - psrr
   * - PSRR at 1 kHz, 1 mA
     - 57.835
     - 59.829
     - 59.829
     - at least 50 (stretch)
     - dB
     - extracted core
     - psrr
   * - Quiescent current, no load
     - 
     - 51.236
     - 
     - at most 80
     - uA
     - extracted core
     - quiescent
   * - Start-up peak, 100 us ramp, 1 mA
     - 1.2119
     - 1.2119
     - 1.2142
     - at most 1.3
     - V
     - extracted core
     - startup
   * - Start-up time to within 20 mV, 1 mA
     - 60.63
     - 65.71
     - 74.05
     - at most 150
     - us
     - extracted core
     - startup
   * - Output after start-up, no load to 5 mA
     - -0.1
     - 0.15 to 0.51
     - 0.74
     - -20 to 20
     - mV
     - extracted core
     - startup
   * - VOUT peak, VIN ramped to 1.15 V and back
     - 1.2
     - 1.2002 to 1.2037
     - 1.205
     - at most 1.22
     - V
     - extracted core
     - dropout_ramp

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
     - -6.4e-08
     - 2.3e-08 to 1.5e-07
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
     - 12.62
     - 22.14 to 26.3
     - 39.34
     - at most 50
     - us
     - extracted core
     - startup
   * - Detector current, input at mid-rail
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
     - 5e-05
     - 5e-05
     - 0.01049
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
     - 8.0988
     - 8.4018
     - 7.4255
     - dB
     - extracted core
     - psrr
   * - PSRR at 100 kHz, 0.1 mA
     - 16.351
     - 17.197
     - 15.044
     - dB
     - extracted core
     - psrr
   * - Undershoot, no load to 5 mA in 1 us
     - 224.84
     - 173.56
     - 260.03
     - mV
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
     - -3.06 to 2.94
     - -4.08 to 2.23
   * - ss_cold
     - -0.04
     - -0.04
     - -3.54 to 2.71
     - -2.61 to 5.09
   * - ff_hot
     - 0.50
     - 0.50
     - -2.71 to 3.11
     - -3.91 to 2.40
   * - all corners
     - -0.04 to 0.50
     - -0.04 to 0.50
     - -3.54 to 3.11
     - -4.08 to 5.09

Over the 30 mismatch samples the standard deviation is 1.93 mV before trim and 2.01 mV after trim.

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
