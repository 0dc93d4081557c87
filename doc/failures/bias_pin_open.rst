Bias pin left open
==================

The first dispersion run showed every comparator output stuck and VDDA drawing only the 20 uA of IBIAS.
The bias mirror had separate ``ibias`` and ``nbias`` ports, and the diode sat on ``nbias`` alone, so the
bias current had nowhere to go and every sink in the array was off.

The mirror now takes IBIAS on its diode, which is NBIAS itself, and the array's bias pin is that node.
The droop bench at tt, whose supply current is now 0.76 mA, would catch the same slip.
