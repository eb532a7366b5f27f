* one rising data edge at 3 ns and one falling at 6 ns, 50 ps 20-80%
vdinp dinp_source 0 pwl(0 {vdd-0.4} 2.958n {vdd-0.4} 3.042n {vdd} 5.958n {vdd} 6.042n {vdd-0.4})
vdinn dinn_source 0 pwl(0 {vdd} 2.958n {vdd} 3.042n {vdd-0.4} 5.958n {vdd-0.4} 6.042n {vdd})
