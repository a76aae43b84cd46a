.subckt catsy_latch VDD VSS NB CKT CKH DP DN QP QN SP SN
* TAIL
* 20 units of the NB reference, 0.5 mA
XMT S NB VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38

* CLOCK PAIR
* The clock common mode is VDD-0.35 V, so the on device works as a switch in triode
* with 0.1 to 0.25 V across it. Wide to keep that drop small.
XMC1 ST CKT S VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMC2 SH CKH S VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* TRACK PAIR
* wide for a low VGS above the clock pair, 2 um fingers like the output buffers
XMD1 QN DP ST VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMD2 QP DN ST VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74

* HOLD PAIR
* same as the track pair
XMH1 QN QP SH VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMH2 QP QN SH VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74

* LOAD HEADERS
* The headers open the loads in sleep, so that a pulldown can hold an output low without static
* current. L=0.25 because at L=0.15 each header leaks about 0.6 uA at ff and 85 C.
XMLP HP SP VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.25 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMLN HN SN VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.25 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* LOADS
* 0.74 kOhm, about 1 kOhm with the header, for 0.5 V swing at 0.5 mA
XRLP HP QP VSS sky130_fd_pr__res_high_po W=1.41 L=2
XRLN HN QN VSS sky130_fd_pr__res_high_po W=1.41 L=2

* SLEEP PULLDOWNS
* minimum size, they only discharge an output behind an open header
XMSP QP SP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN QN SN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends catsy_latch
