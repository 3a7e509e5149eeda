* settle that never falls
vpd pd 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
vsettle settle 0 pwl(0 0 100.5n 0 100.6n {vdd})
vaz az 0 pwl(0 0 720n 0 720.1n {vdd} 1260n {vdd} 1260.1n 0)
