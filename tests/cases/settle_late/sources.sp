* settle rising ahead of pd and falling 10 ns after az opens
vpd pd 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
vsettle settle 0 pwl(0 0 99.7n 0 99.8n {vdd} 1270n {vdd} 1270.1n 0)
vaz az 0 pwl(0 0 720n 0 720.1n {vdd} 1260n {vdd} 1260.1n 0)
