* SKY130 Spice File.
.param
+ sky130_fd_pr__res_high_po__var_mult = 0.0
+ camimc=  2.00e-15  ; Units: farad/micrometer^2
+ cvpp_cor = 1.00
