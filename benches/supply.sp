* supply: supply current with the reference running, from a transient
.include ../spice/reuvref.spice
.include load.spice
.param vdd=1.2 range=1

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
ven en_drive 0 pwl(0 0 10u {vdd})
ren en_drive en 1k
vrange range_drive 0 {vdd*range}
rrange range_drive range 1k

xdut vdd 0 en range vref reuvref
xload vref 0 reuvref_load

.option method=gear reltol=1e-4
.tran 0.1u 50u
* The EN and RANGE drivers draw no current once settled, so the supply source carries it all
.meas tran idd_ua avg par('-1e6*i(vsupply)') from=40u to=50u
.meas tran vref_final avg v(vref) from=40u to=50u
.end
