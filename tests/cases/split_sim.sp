quad on level-1 devices, operating point
.include cells.spice

vsupply vdd 0 1.8
vref vref 0 0.25
vpbq pbq 0 1.2
idet1 det1 0 100n
idet2 det2 0 150n
idet3 det3 0 200n
idet4 det4 0 300n
xq vdd 0 det1 det2 det3 det4 vref pbq quad

.control
op
print v(det1) v(det2) v(det3) v(det4) i(vsupply)
.endc
.end
