* Bench pin networks

* Supply through 10 Ohm with 1 nF of decoupling at the pin, measured by its source
Vsupply supply_source 0 {vdd}
Rsupply supply_source VDDA 10
Csupply VDDA 0 1n

* Differential input through 1 kOhm and 10 pF a side
Vinp inp_source 0 {vcm + 0.4*dcin}
Rinp inp_source INP 1k
Cinp INP 0 10p
Vinn inn_source 0 {vcm - 0.4*dcin}
Rinn inn_source INN 1k
Cinn INN 0 10p

* References through 100 Ohm with 1 nF at the pin
Vrefp refp_source 0 {vrefp}
Rrefp refp_source VREFP 100
Crefp VREFP 0 1n
Vrefn refn_source 0 {vrefn}
Rrefn refn_source VREFN 100
Crefn VREFN 0 1n
Vcm cm_source 0 {vcm}
Rcm cm_source VCM 100
Ccm VCM 0 1n

* Clock through 50 Ohm with 2 ns edges
Vclk clk_source 0 pulse(0 {vdd} {tclk/4} 2n 2n {tclk/2 - 2n} {tclk})
Rclk clk_source CLK 50

* Power-down through 50 Ohm
Rpd pd_source PD 50
Rdwa dwa_source DWA_EN 50
Vdwa dwa_source 0 {vdd}
