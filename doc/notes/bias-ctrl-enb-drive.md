# ENB drive in catsy_ctrl

ENA and ENB each drive about 1 pF of gates, and every SW line about 200 fF, so each output of catsy_ctrl needs a kit driver of its own.

## What failed

After ABC the only logic cell is the inverter on ENB, and ENA and the SW lines are plain wires to the inputs. `insbuf` puts a buffer on each of those wires, but it only acts on direct connections, so ENB stayed on an inv_1 (or clkinv_1, ABC picks either). `bufnorm -output` was tried to split the ENB net and produced a wrong netlist (the inverter drove ENA and ENB was tied to x).

## Fix

The script now upsizes the cell that drives ENB to inv_16 with `chtype`, after `insbuf` has placed buf_16 on ENA and buf_4 on SW0 to SW2. The ctrl bench shows every level correct and a worst delay of 573 ps at ss_cold.
