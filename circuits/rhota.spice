* RHOTA regulator

.subckt rhota VIN VSS VOUT VREF IBIAS VTARGET CLK TEST TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMP VALID

* Drawn core, with the detector supplied from VIN
xcore VIN VIN VSS VREF IBIAS FB GATE VOUT VALID rhota_core

* Supply feed-forward into the pass gate
xfeedforward VIN VSS GATE IBIAS rhota_feedforward

* Load-step pull-down and slew boost
xpulldown VIN VSS VOUT FB VREF IBIAS GATE rhota_pulldown

* Feedback and trim
xdivider VIN VSS VOUT FB TEST TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 rhota_divider

* Test mode
xcomparator VIN VSS VOUT VTARGET CLK TEST CMP rhota_comparator

.ends rhota
