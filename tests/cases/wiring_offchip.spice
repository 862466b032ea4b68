* wiring_offchip   off-chip values of the benches, for the stand-in block
.param la=2.72752n rla=1.02825 cblock=100p cpad=100f rport=50 iref=200u
