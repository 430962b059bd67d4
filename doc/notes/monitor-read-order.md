# MON torn by a read that stays at address 5

The first monitor bench run failed straddle_read. Two of its eight reads across a window end came back wrong: 0x801 where the counts on either side were 0x901 and 0x8ff, and 0x901 where 0x8ff was expected. Every other case passed.

The bench read MON with the register task of the logic bench, which holds the address until the next access starts. Address 5 therefore stayed on the bus for one cycle after rdata had been taken. The holding register copies the high byte on every cycle at address 5, so when the window ended in that extra cycle it took the high byte of the new count while the low byte already read was of the old one. The logic is as doc/logic.md describes it. The rule that software must follow is that the low byte is taken after the last cycle at address 5. The bench now presents address 6 in the cycle in which it takes the low byte, and all eight reads return one count, the old one when the last cycle at address 5 is at or before the window end and the new one after it.

A read rule that depends on how many cycles the bus holds an address is easy to break in software, so the holding register now takes the whole of MON on the first cycle at address 5, and rdata at address 5 gives the held low byte from the second cycle on. A read of 5 and then 6 returns the count that stood in the first cycle at address 5, however long address 5 stays. straddle_read now holds address 5 for 2 cycles and for 6 across a window end. On a copy of the logic with the first holding register, 6 of its 16 reads came back torn or from the wrong window, and with the whole count held all 16 pass (`tclsh benches/monitor.tcl`, error_pct 0.0401, flag_windows 2, 24 s of CPU).
