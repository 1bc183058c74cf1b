* RHOTA bench fixture

* Reference, bias and tester target
vref vref_source 0 pwl(0 1.0 1 1.0)
rref vref_source VREF 1k
cref VREF 0 1p
vbias vbias 0 1.8
ibias vbias IBIAS pwl(0 1u 1 1u)
rbias vbias IBIAS 100meg
vtarget vtarget_source 0 1.2
rtarget vtarget_source VTARGET 1k

* Regulator
.include circuits/rhota.spice
xrhota VIN 0 VOUT VREF IBIAS VTARGET CLK TEST TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMP VALID rhota

* Output load capacitance
cload VOUT 0 100p

* Logic inputs that read VALID and CMP
xvalid_n valid_next VALID 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvalid_p valid_next VALID VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcmp_n cmp_next CMP 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcmp_p cmp_next CMP VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
