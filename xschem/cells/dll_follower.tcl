pin in vctrl
pin in vbiasn
pin out vce
pin io vdd
pin io vss

note "Source follower from the DLL's loop capacitor to the element control of line Y's buffers."
note "The elements' gates switch on every tap edge; the bypass capacitor takes their kicks, and the follower"
note "keeps them off the small loop capacitor, so the DLL keeps its bandwidth with a pump of tens of microamps."

nmos N1 {vdd vctrl vce vss} 64 "wide, so its gate-source drop stays near threshold and vctrl clear of the pump's rails"
nmos N2 {vce vbiasn vss vss} 64 "about 32 uA: 1/gm times the bypass is under a nanosecond"
cap C1 {vce vss} {cscale*500f} "a conversion's kicks move vce by about a millivolt"
