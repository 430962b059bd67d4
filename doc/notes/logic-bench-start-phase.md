# Count-error cases compared with a run of another phase

The first logic bench run failed count_error_low_plus: KVCO read 46, the same as the cold start at N = 20 on the slow ring that serves as its baseline, where one added divider edge in the low count should have lowered it to 45. The other three count-error cases passed.

The bench reset the behavioural model at whatever point of the reference cycle the previous case had ended. The divider then started at another phase against clk_ref, and each 256-cycle count can differ by one edge with that phase alone, so the baseline and the count-error run were not the same run apart from the injected edge. Every case now resets the model on a falling reference edge, and the runs repeat to the count. All four count-error cases then moved KVCO by exactly one, the right way, and kept the trim within one code.
