* EN FROM A KIT CELL ON THE RADIO'S OWN SUPPLY
VDRV vdrv 0 {vdd}
XENB ens 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2
