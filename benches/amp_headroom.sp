* RHOTA amplifier headroom at full load

vin VIN 0 {vdd}
.include benches/rhota_env.spice

* Normal mode
.include benches/rhota_normal.spice

iload VOUT 0 dc 5m

.control
option numdgt=8

* Write vds and vdsat of every amplifier device
* BSIM4 reports both in the device's own polarity, so vds - vdsat is the margin of a PMOS as well.
op
echo "device type vds vdsat" > amp_headroom.txt
echo "xmq2 nfet $&@m.xrhota.xcore.xamp.xmq2.msky130_fd_pr__nfet_01v8[vds] $&@m.xrhota.xcore.xamp.xmq2.msky130_fd_pr__nfet_01v8[vdsat]" >> amp_headroom.txt
echo "xmb0 nfet $&@m.xrhota.xcore.xamp.xmb0.msky130_fd_pr__nfet_01v8[vds] $&@m.xrhota.xcore.xamp.xmb0.msky130_fd_pr__nfet_01v8[vdsat]" >> amp_headroom.txt
echo "xmb1 nfet $&@m.xrhota.xcore.xamp.xmb1.msky130_fd_pr__nfet_01v8[vds] $&@m.xrhota.xcore.xamp.xmb1.msky130_fd_pr__nfet_01v8[vdsat]" >> amp_headroom.txt
echo "xmm0 nfet $&@m.xrhota.xcore.xamp.xmm0.msky130_fd_pr__nfet_01v8[vds] $&@m.xrhota.xcore.xamp.xmm0.msky130_fd_pr__nfet_01v8[vdsat]" >> amp_headroom.txt
echo "xmp0 nfet $&@m.xrhota.xcore.xamp.xmp0.msky130_fd_pr__nfet_01v8[vds] $&@m.xrhota.xcore.xamp.xmp0.msky130_fd_pr__nfet_01v8[vdsat]" >> amp_headroom.txt
echo "xmq0 nfet $&@m.xrhota.xcore.xamp.xmq0.msky130_fd_pr__nfet_01v8[vds] $&@m.xrhota.xcore.xamp.xmq0.msky130_fd_pr__nfet_01v8[vdsat]" >> amp_headroom.txt
echo "xmt1 nfet $&@m.xrhota.xcore.xamp.xmt1.msky130_fd_pr__nfet_01v8[vds] $&@m.xrhota.xcore.xamp.xmt1.msky130_fd_pr__nfet_01v8[vdsat]" >> amp_headroom.txt
echo "xmt0 nfet $&@m.xrhota.xcore.xamp.xmt0.msky130_fd_pr__nfet_01v8[vds] $&@m.xrhota.xcore.xamp.xmt0.msky130_fd_pr__nfet_01v8[vdsat]" >> amp_headroom.txt
echo "xmi1 nfet $&@m.xrhota.xcore.xamp.xmi1.msky130_fd_pr__nfet_01v8[vds] $&@m.xrhota.xcore.xamp.xmi1.msky130_fd_pr__nfet_01v8[vdsat]" >> amp_headroom.txt
echo "xmi2 nfet $&@m.xrhota.xcore.xamp.xmi2.msky130_fd_pr__nfet_01v8[vds] $&@m.xrhota.xcore.xamp.xmi2.msky130_fd_pr__nfet_01v8[vdsat]" >> amp_headroom.txt
echo "xmn1 nfet $&@m.xrhota.xcore.xamp.xmn1.msky130_fd_pr__nfet_01v8[vds] $&@m.xrhota.xcore.xamp.xmn1.msky130_fd_pr__nfet_01v8[vdsat]" >> amp_headroom.txt
echo "xmk1 nfet $&@m.xrhota.xcore.xamp.xmk1.msky130_fd_pr__nfet_01v8[vds] $&@m.xrhota.xcore.xamp.xmk1.msky130_fd_pr__nfet_01v8[vdsat]" >> amp_headroom.txt
echo "xmk2 nfet $&@m.xrhota.xcore.xamp.xmk2.msky130_fd_pr__nfet_01v8[vds] $&@m.xrhota.xcore.xamp.xmk2.msky130_fd_pr__nfet_01v8[vdsat]" >> amp_headroom.txt
echo "xmw1 nfet $&@m.xrhota.xcore.xamp.xmw1.msky130_fd_pr__nfet_01v8[vds] $&@m.xrhota.xcore.xamp.xmw1.msky130_fd_pr__nfet_01v8[vdsat]" >> amp_headroom.txt
echo "xmw2 nfet $&@m.xrhota.xcore.xamp.xmw2.msky130_fd_pr__nfet_01v8[vds] $&@m.xrhota.xcore.xamp.xmw2.msky130_fd_pr__nfet_01v8[vdsat]" >> amp_headroom.txt
echo "xmn2 pfet $&@m.xrhota.xcore.xamp.xmn2.msky130_fd_pr__pfet_01v8[vds] $&@m.xrhota.xcore.xamp.xmn2.msky130_fd_pr__pfet_01v8[vdsat]" >> amp_headroom.txt
echo "xmb2 pfet $&@m.xrhota.xcore.xamp.xmb2.msky130_fd_pr__pfet_01v8[vds] $&@m.xrhota.xcore.xamp.xmb2.msky130_fd_pr__pfet_01v8[vdsat]" >> amp_headroom.txt
echo "xmd0 pfet $&@m.xrhota.xcore.xamp.xmd0.msky130_fd_pr__pfet_01v8[vds] $&@m.xrhota.xcore.xamp.xmd0.msky130_fd_pr__pfet_01v8[vdsat]" >> amp_headroom.txt
echo "xmf0 pfet $&@m.xrhota.xcore.xamp.xmf0.msky130_fd_pr__pfet_01v8[vds] $&@m.xrhota.xcore.xamp.xmf0.msky130_fd_pr__pfet_01v8[vdsat]" >> amp_headroom.txt
echo "xml0 pfet $&@m.xrhota.xcore.xamp.xml0.msky130_fd_pr__pfet_01v8[vds] $&@m.xrhota.xcore.xamp.xml0.msky130_fd_pr__pfet_01v8[vdsat]" >> amp_headroom.txt
echo "xmp1 pfet $&@m.xrhota.xcore.xamp.xmp1.msky130_fd_pr__pfet_01v8[vds] $&@m.xrhota.xcore.xamp.xmp1.msky130_fd_pr__pfet_01v8[vdsat]" >> amp_headroom.txt
echo "xms1 pfet $&@m.xrhota.xcore.xamp.xms1.msky130_fd_pr__pfet_01v8[vds] $&@m.xrhota.xcore.xamp.xms1.msky130_fd_pr__pfet_01v8[vdsat]" >> amp_headroom.txt
echo "xms2 pfet $&@m.xrhota.xcore.xamp.xms2.msky130_fd_pr__pfet_01v8[vds] $&@m.xrhota.xcore.xamp.xms2.msky130_fd_pr__pfet_01v8[vdsat]" >> amp_headroom.txt
echo "xmt2 pfet $&@m.xrhota.xcore.xamp.xmt2.msky130_fd_pr__pfet_01v8[vds] $&@m.xrhota.xcore.xamp.xmt2.msky130_fd_pr__pfet_01v8[vdsat]" >> amp_headroom.txt
echo "xmq1 pfet $&@m.xrhota.xcore.xamp.xmq1.msky130_fd_pr__pfet_01v8[vds] $&@m.xrhota.xcore.xamp.xmq1.msky130_fd_pr__pfet_01v8[vdsat]" >> amp_headroom.txt
echo "xmn0 pfet $&@m.xrhota.xcore.xamp.xmn0.msky130_fd_pr__pfet_01v8[vds] $&@m.xrhota.xcore.xamp.xmn0.msky130_fd_pr__pfet_01v8[vdsat]" >> amp_headroom.txt
echo "xmc1 pfet $&@m.xrhota.xcore.xamp.xmc1.msky130_fd_pr__pfet_01v8[vds] $&@m.xrhota.xcore.xamp.xmc1.msky130_fd_pr__pfet_01v8[vdsat]" >> amp_headroom.txt
echo "xmc2 pfet $&@m.xrhota.xcore.xamp.xmc2.msky130_fd_pr__pfet_01v8[vds] $&@m.xrhota.xcore.xamp.xmc2.msky130_fd_pr__pfet_01v8[vdsat]" >> amp_headroom.txt
let gate = v(xrhota.GATE)
let vout = v(VOUT)
echo "headroom_gate_v = $&gate"
echo "headroom_vout_v = $&vout"
.endc
.end
