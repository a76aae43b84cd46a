.subckt catsy_div VDD VSS CKP CKN DMP DMN NB ENB I4P I4N Q4P Q4N
* MASTER AND SLAVE
* In sleep MIN, MQP and MQN are held low and MIP stays high. The low slave outputs cut off the
* master track pair, so no current can reach MIN from the MIP load, and every wake starts the same.
XLM VDD VSS NB CKP CKN MQN MQP MIP MIN VSS ENB catsy_latch
XLS VDD VSS NB CKN CKP MIP MIN MQP MQN ENB ENB catsy_latch

* OUTPUT BUFFERS
* Each buffer is a latch copy on DMP and DMN, so the Q clock pins see the same clock pairs,
* tails and drain nodes as the I clock pins. They take the place of a plain dummy pair.
XBI VDD VSS NB DMP DMN MIP MIN I4P I4N catsy_div_buffer
XBQ VDD VSS NB DMN DMP MQP MQN Q4P Q4N catsy_div_buffer

* WIRE LOAD ESTIMATES
* clock pins to both clock pairs, about 35 um of met2 each
Cw_ckp CKP VSS 6f
Cw_ckn CKN VSS 6f
Cw_dmp DMP VSS 6f
Cw_dmn DMN VSS 6f
* latch outputs to the other latch and the buffer, about 30 um of met2 each
Cw_mip MIP VSS 5f
Cw_min MIN VSS 5f
Cw_mqp MQP VSS 5f
Cw_mqn MQN VSS 5f
.ends catsy_div

.subckt catsy_div_buffer VDD VSS NB CKA CKB DP DN OP ON
* The buffer sends its whole tail into the loads while CKA is high and 0.4 of it while CKB is high.
* CKA is high over the middle half of every output half period, so the load current is a three-level
* staircase that cancels most of the 3rd and 5th harmonics. Two RC poles round the rest.

* TAIL
* same 20 units as a latch, so the clock pair sits at the same bias
XMT S NB VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38

* CLOCK PAIR
* copy of the latch clock pair
XMC1 SA CKA S VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMC2 SB CKB S VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* FULL-WEIGHT PAIR
* same as the latch data pairs, five 2 um fingers
XMA1 AN DP SA VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMA2 AP DN SA VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74

* PARTIAL-WEIGHT PAIR
* Two of the five fingers feed the loads and three dump into VDD, a weight of 0.4
* (sqrt(2)-1 would be exact). Both halves see the same gate and source, so the split holds.
XMB1 AN DP SB VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMB2 AP DN SB VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMX1 VDD DP SB VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMX2 VDD DN SB VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16

* LOADS AND FIRST POLE
* 2.0 kOhm and 100 fF, output common mode about VDD-0.5 V
XRLP VDD AP VSS sky130_fd_pr__res_high_po W=1.41 L=7.5
XRLN VDD AN VSS sky130_fd_pr__res_high_po W=1.41 L=7.5
XCAP AP VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XCAN AN VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7

* SECOND POLE
* 1.2 kOhm into 25 fF plus the Gm inputs puts the second pole near 0.9 GHz
XRFP AP OP VSS sky130_fd_pr__res_high_po W=0.69 L=2
XRFN AN ON VSS sky130_fd_pr__res_high_po W=0.69 L=2
XCOP OP VSS sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4
XCON ON VSS sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4
.ends catsy_div_buffer
