* source_settle: the TIA with its input open, kicked by a charge step at inn, at the nominal code
.include tia_alone.spice

* 1 pC into inn: a 0.5 V edge of 2 ns through 2 pF, as a plug pulled with the supply on
vkick kick 0 pwl 0 0 0.5u 0 0.502u 0.5
ckick kick inn 2p

.control
alter @r.xcoil.resr[resistance] = 1e12
save out
tran 0.2n 3u 0 0.2n
wrdata settle.dat v(out)
.endc
.end
