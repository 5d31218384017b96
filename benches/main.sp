* main: VREF against its nominal value after a supply ramp
.include ../spice/reuvref.spice
.include load.spice
.param vdd=1.2 range=1
.param nominal={0.5 + 0.3*range}
.csparam nominal_v={nominal}

* Supply ramp through 1 Ohm, EN tied high, RANGE static, both through 1 kOhm
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
ven en_drive 0 pwl(0 0 10u {vdd})
ren en_drive en 1k
vrange range_drive 0 {vdd*range}
rrange range_drive range 1k

xdut vdd 0 en range vref reuvref
xload vref 0 reuvref_load

* rshunt (1 pS from every node) holds the extracted core's rppd bodies, nets of their own;
* without it the first operating point, at zero supply, stalled for minutes (singular matrix)
* trtol=1 as in the other transient benches: with the start-up cell last in the top level
* this ramp stopped 3.5 us in (time step too small in a core npn13G2, tt, 27 C, range 1)
.option method=gear reltol=1e-4 trtol=1 rshunt=1e12
.control
set num_threads=1
save v(vref)
tran 0.1u 40u
if time[length(time) - 1] < 39.9u
  echo "error: transient stopped early"
  quit 1
end
meas tran vref_final avg v(vref) from=35u to=40u
let error_pct = 100 * (vref_final - nominal_v) / nominal_v
print vref_final error_pct
.endc
.end
