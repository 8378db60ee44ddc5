# Binary header fingers gave uneven ranges

The 2-bit range first switched binary-weighted PMOS header fingers. The header saturates as it widens, so binary weights could not give range steps of about 1.4 times each. The range bits now drive a thermometer decode (a NOR, an inverter and a NAND) onto fingers of 6, 16 and 160 fins beside an always-on finger of 7.
