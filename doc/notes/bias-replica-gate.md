# Replica header gate on the wrong node

The first replica bias tied the gate of the replica header to its own drain and drove the ring header from the node below the replica pull-up. The ring header then saw 0.65 V of gate drive against 0.37 V on the replica, so the ring drew 20 times the replica current instead of 3, and the tuning curve was flat above 0.35 V (DC sweep of the bias at tt, ring current 860 to 1030 uA).

The cause was a wiring slip in the replica loop. The replica header and the ring header must share one gate, and the replica pull-up must sit between the replica header and that gate node, so that the replica header sees the drain voltage of a ring header. Both gates now sit on vbp, which is the node the transconductor pulls down.
