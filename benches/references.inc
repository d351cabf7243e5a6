* references: 10 ohm, 100 pF at each pin
vrp vrefpx 0 1.3
rrp vrefpx vrefp 10
crp vrefp 0 100p
vrn vrefnx 0 0.5
rrn vrefnx vrefn 10
crn vrefn 0 100p
vcmsrc vcmx 0 0.9
rcm vcmx vcm 10
ccm vcm 0 100p
