# Pump leakage into vctrl near the top of the range

With the pump idle at ss and vctrl held at 0.55 V, 6.9 nA flowed into vctrl, against 0.3 nA at 0.15 V and 0.06 nA at 0.35 V (operating point of the pump alone with up and dn held low by sources, code 15). While idle the up current flows through the dump switch, whose 66 mV drop (8 lvt fins) lifted px to 0.62 V. The off output switch then had only 46 mV between its gate at vdd and its source at px, with 66 mV across it.

Both up switches are now 16-fin rvt devices. The drop is about 45 mV, px idles at 0.60 V, and rvt leaks about six times less than lvt at the same gate voltage, which brings the idle leakage at 0.55 V down to 1.0 nA.
