* settle from pd falling to 460 ns before az opens
vpd pd 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
vsettle settle 0 pwl(0 0 100.5n 0 100.6n {vdd} 800n {vdd} 800.1n 0)
vaz az 0 pwl(0 0 720n 0 720.1n {vdd} 1260n {vdd} 1260.1n 0)
