# TDC had no operating point at ff

At ff and -40 C ngspice could not find the operating point of the TDC. Nodes between two off devices carry almost no leakage there, and gmin stepping did not help. Decks that hold the TDC now set `.option rshunt=1e9`; 1e10 was enough for a line alone but not for the whole TDC.
