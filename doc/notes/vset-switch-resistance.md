# Preset ladder shifted by its enable switches

The first preset ladder had one PMOS switch at the top and one NMOS switch at the bottom, shared by all three levels. Their resistance (about 150 ohm each at ss for 32 fins) moved the 2/7 tap 22 mV above its target at ss, and the error changed by several millivolts between corners, so it could not be trimmed out of the end resistors.

Each level now has its own pair of switches, sized so that the ratio of NMOS to PMOS resistance equals f/(1-f) for its tap fraction f. A resistance common to both switches then leaves the tap where it is. An slvt PMOS with an rvt NMOS keeps that ratio within about 5 % over the corners, against 11 % for two lvt devices. The static error is now under 0.4 mV at every corner and level.

Seen on a scratch preset deck with the filter attached at tt, ss and ff, schematic.
