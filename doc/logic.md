# Control logic

The control logic `fenring_ctrl` is not built yet. This page holds the rules that it must keep, beyond the operation described for the whole IP, because each closes a case that the plan left open. Each rule gets a case in the logic bench when the logic lands.

## Lock detection

The lock detector compares divider and reference counts over 64-cycle windows, but it keeps the count difference running from one window to the next instead of restarting it. Lock is declared after four windows in which the running difference has moved by at most one count, and lock is lost as soon as the running difference has moved by two or more since lock was declared. A steady frequency error therefore drops lock within a few hundred reference cycles however small it is, while the one-count quantisation of a locked loop does not. The logic bench holds the output 0.9% low at N = 24 and requires lock to drop.

## Monitor reading

MON is 12 bits wide and is read as two bytes, at address 5 (low byte) and address 6 (high byte). The bus has no read strobe, so while the address is 5 the logic copies the high byte of the current count into a holding register on every reference cycle, and address 6 returns the holding register. Software must read address 5 and then address 6. The two bytes then always belong to the same count, and a window that ends between the reads cannot tear the value. The monitor bench reads MON over the bus.

## Changing N

An accepted write to NDIV that changes N clears lock and runs the band search and the gain trim again, unless CTRL selects manual band and trim. A write of the value already held changes nothing. The logic bench changes N from 16 to 17 in lock and requires the band search to run and lock to return.
