# Hold margin of the flow

With HOLD_SLACK_MARGIN at 50 ps the flow stopped in clock tree synthesis with RSZ-0060 (maximum buffer count reached). Hold repair, with both corners loaded, inserted 362 buffers over about 220 passes. The worst hold slack was still 17.7 ps after 30 passes (div_counter.gray[0]) and had reached only 31.4 ps when the buffer limit stopped it, the worst endpoints moving to div_counter.count[0] and the synchroniser stages of the divider count. Why so many buffers bought so little was not traced.

The margin is back at 20 ps. The flow then completes, and the fast corner timed alone reads 17.4 ps of hold slack on the routed design with the platform's placement density of 0.60, and 19.6 ps with 0.45, on top of the SDC's 20 ps hold uncertainty. A larger margin needs the repair's poor return understood first.
