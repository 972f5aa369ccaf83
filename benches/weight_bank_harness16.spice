* 16-tap weight bank harness: clock, reset and RANGE strap into the bank

* Each deck sets range_level (0 or 1), bank_release (RST_N rising) and
* bank_clock (first CLK rising edge) before including this file.

* 50 MHz clock, reset and straps with 100 ps edges through 100 ohm
vbank_clk bank_clk_source 0 pulse(0 {vdig} {bank_clock} 100p 100p 9.9n 20n)
rbank_clk bank_clk_source bank_clk 100
vbank_rst bank_rst_source 0 pwl(0 0 {bank_release} 0 {bank_release + 100p} {vdig})
rbank_rst bank_rst_source bank_rst_n 100
vbank_range bank_range_source 0 dc {range_level * vdig}
rbank_range bank_range_source bank_range 100
vbank_load bank_load_source 0 dc 0
rbank_load bank_load_source bank_load 100
rbank_load_range bank_load_source bank_load_range 100

xbank vdig 0 bank_clk bank_rst_n bank_range bank_load bank_load_range
+ sign0 sign1 sign2 sign3 sign4 sign5 sign6 sign7 sign8 sign9 sign10 sign11 sign12 sign13 sign14 sign15
+ mag0 mag1 mag2 mag3 mag4 mag5 mag6 mag7 mag8 mag9 mag10 mag11 mag12 mag13 mag14 mag15
+ mag16 mag17 mag18 mag19 mag20 mag21 mag22 mag23 mag24 mag25 mag26 mag27 mag28 mag29 mag30 mag31
+ mag32 mag33 mag34 mag35 mag36 mag37 mag38 mag39 mag40 mag41 mag42 mag43 mag44 mag45 mag46 mag47
+ mag48 mag49 mag50 mag51 mag52 mag53 mag54 mag55 mag56 mag57 mag58 mag59 mag60 mag61 mag62 mag63 weight_bank_driver16
