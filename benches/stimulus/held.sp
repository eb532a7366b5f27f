* data held high to 3.5 ns, held low to 7 ns, then 1010 at 2.5 Gbit/s
vdinp dinp_source 0 pwl(0 {vdd} 3.458n {vdd} 3.542n {vdd-0.4}
+ 6.958n {vdd-0.4} 7.042n {vdd} 7.358n {vdd} 7.442n {vdd-0.4} 7.758n {vdd-0.4} 7.842n {vdd}
+ 8.158n {vdd} 8.242n {vdd-0.4} 8.558n {vdd-0.4} 8.642n {vdd} 8.958n {vdd} 9.042n {vdd-0.4}
+ 9.358n {vdd-0.4} 9.442n {vdd} 9.758n {vdd} 9.842n {vdd-0.4} 10.158n {vdd-0.4} 10.242n {vdd}
+ 10.558n {vdd} 10.642n {vdd-0.4} 10.958n {vdd-0.4} 11.042n {vdd})
vdinn dinn_source 0 pwl(0 {vdd-0.4} 3.458n {vdd-0.4} 3.542n {vdd}
+ 6.958n {vdd} 7.042n {vdd-0.4} 7.358n {vdd-0.4} 7.442n {vdd} 7.758n {vdd} 7.842n {vdd-0.4}
+ 8.158n {vdd-0.4} 8.242n {vdd} 8.558n {vdd} 8.642n {vdd-0.4} 8.958n {vdd-0.4} 9.042n {vdd}
+ 9.358n {vdd} 9.442n {vdd-0.4} 9.758n {vdd-0.4} 9.842n {vdd} 10.158n {vdd} 10.242n {vdd-0.4}
+ 10.558n {vdd-0.4} 10.642n {vdd} 10.958n {vdd} 11.042n {vdd-0.4})
