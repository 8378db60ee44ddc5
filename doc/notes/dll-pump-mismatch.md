# DLL locked with 11.5 ps of ratio error

The pump's up sources ran from the bias block's PMOS gate voltage and gave 15 to 25 % less current than the down sources. The DLL then balanced the charge with the lines 11.5 ps off the 8 tau1 = 9 tau2 point. A replica in the pump now makes the up current copy the down current, and the inverters in the detector's reset path were removed. The ratio error at tt is 0.12 ps.
