* settle from pd falling to 20 ns before az closes
vpd pd 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
vsettle settle 0 pwl(0 0 100.5n 0 100.6n {vdd} 700n {vdd} 700.1n 0)
vaz az 0 pwl(0 0 720n 0 720.1n {vdd})
