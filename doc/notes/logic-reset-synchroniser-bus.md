# NDIV writes lost behind the reset synchroniser

The reset of the reference domain was given a two-flop synchroniser, so that rst_n is released on a clk_ref edge. The next logic bench run failed 18 cases. Every cold start at an N other than 20 calibrated for N = 20, and the cases that needed cal_fail at N = 31 or N = 16 locked instead.

The bench wrote NDIV on the first falling edge after releasing rst_n, while the register block was still held in reset by the synchroniser, so the write was dropped. The logic is correct to ignore the bus then, and doc/logic.md states that no write is taken in the first two cycles after rst_n rises. The bench now waits two reference cycles after reset before its first write, and every case passes.
