# Bias start-up leg overrode the core

The first start-up leg of the constant-gm reference kept conducting after start-up and pushed the current to about seven times its design value. It was replaced by two diodes between vbiasp and vbiasn, which conduct only while the core is off and start it from zero at every corner.
