* Weight bank co-simulated in Icarus, driving the tap code pins

* d_cosim advances Icarus only in a transient, so the .ac benches take their
* code levels from benches/weight_bank_levels.sv instead.

* The RTL is compiled into the run folder by the deck's control section
* (iverilog -g2012 -s weight_bank_cosim -o weight_bank.vvp), so runs share nothing.
.subckt weight_bank_driver VDIG VSS CLK RST_N RANGE LOAD LOAD_RANGE
+ SIGN0 SIGN1 SIGN2 SIGN3 SIGN4 SIGN5 SIGN6 SIGN7
+ MAG0 MAG1 MAG2 MAG3 MAG4 MAG5 MAG6 MAG7 MAG8 MAG9 MAG10 MAG11 MAG12 MAG13 MAG14 MAG15 MAG16 MAG17 MAG18 MAG19 MAG20 MAG21 MAG22 MAG23 MAG24 MAG25 MAG26 MAG27 MAG28 MAG29 MAG30 MAG31

* inputs into Icarus, WEIGHT held at 0
abank_in [CLK RST_N RANGE LOAD LOAD_RANGE
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS]
+ [bank_in0
+ bank_in1 bank_in2 bank_in3 bank_in4 bank_in5 bank_in6 bank_in7 bank_in8 bank_in9 bank_in10
+ bank_in11 bank_in12 bank_in13 bank_in14 bank_in15 bank_in16 bank_in17 bank_in18 bank_in19 bank_in20
+ bank_in21 bank_in22 bank_in23 bank_in24 bank_in25 bank_in26 bank_in27 bank_in28 bank_in29 bank_in30
+ bank_in31 bank_in32 bank_in33 bank_in34 bank_in35 bank_in36 bank_in37 bank_in38 bank_in39 bank_in40
+ bank_in41 bank_in42 bank_in43 bank_in44] bank_in_bridge
.model bank_in_bridge adc_bridge(in_low={vdig/2} in_high={vdig/2} rise_delay=10p fall_delay=10p)

abank [bank_in0
+ bank_in1 bank_in2 bank_in3 bank_in4 bank_in5 bank_in6 bank_in7 bank_in8 bank_in9 bank_in10
+ bank_in11 bank_in12 bank_in13 bank_in14 bank_in15 bank_in16 bank_in17 bank_in18 bank_in19 bank_in20
+ bank_in21 bank_in22 bank_in23 bank_in24 bank_in25 bank_in26 bank_in27 bank_in28 bank_in29 bank_in30
+ bank_in31 bank_in32 bank_in33 bank_in34 bank_in35 bank_in36 bank_in37 bank_in38 bank_in39 bank_in40
+ bank_in41 bank_in42 bank_in43 bank_in44]
+ [bank_out0
+ bank_out1 bank_out2 bank_out3 bank_out4 bank_out5 bank_out6 bank_out7 bank_out8 bank_out9 bank_out10
+ bank_out11 bank_out12 bank_out13 bank_out14 bank_out15 bank_out16 bank_out17 bank_out18 bank_out19 bank_out20
+ bank_out21 bank_out22 bank_out23 bank_out24 bank_out25 bank_out26 bank_out27 bank_out28 bank_out29 bank_out30
+ bank_out31 bank_out32 bank_out33 bank_out34 bank_out35 bank_out36 bank_out37 bank_out38 bank_out39] bank_logic
.model bank_logic d_cosim simulation="ivlng" sim_args=["weight_bank.vvp"] delay=10p

* cell outputs: 100 ps edges, then 1 kohm into each code pin
abank_out [bank_out0
+ bank_out1 bank_out2 bank_out3 bank_out4 bank_out5 bank_out6 bank_out7 bank_out8 bank_out9 bank_out10
+ bank_out11 bank_out12 bank_out13 bank_out14 bank_out15 bank_out16 bank_out17 bank_out18 bank_out19 bank_out20
+ bank_out21 bank_out22 bank_out23 bank_out24 bank_out25 bank_out26 bank_out27 bank_out28 bank_out29 bank_out30
+ bank_out31 bank_out32 bank_out33 bank_out34 bank_out35 bank_out36 bank_out37 bank_out38 bank_out39]
+ [drive0
+ drive1 drive2 drive3 drive4 drive5 drive6 drive7 drive8 drive9 drive10
+ drive11 drive12 drive13 drive14 drive15 drive16 drive17 drive18 drive19 drive20
+ drive21 drive22 drive23 drive24 drive25 drive26 drive27 drive28 drive29 drive30
+ drive31 drive32 drive33 drive34 drive35 drive36 drive37 drive38 drive39] bank_out_bridge
.model bank_out_bridge dac_bridge(out_low=0 out_high={vdig} out_undef={vdig/2} t_rise=100p t_fall=100p)
rdrive0 drive0 MAG0 1k
rdrive1 drive1 MAG1 1k
rdrive2 drive2 MAG2 1k
rdrive3 drive3 MAG3 1k
rdrive4 drive4 MAG4 1k
rdrive5 drive5 MAG5 1k
rdrive6 drive6 MAG6 1k
rdrive7 drive7 MAG7 1k
rdrive8 drive8 MAG8 1k
rdrive9 drive9 MAG9 1k
rdrive10 drive10 MAG10 1k
rdrive11 drive11 MAG11 1k
rdrive12 drive12 MAG12 1k
rdrive13 drive13 MAG13 1k
rdrive14 drive14 MAG14 1k
rdrive15 drive15 MAG15 1k
rdrive16 drive16 MAG16 1k
rdrive17 drive17 MAG17 1k
rdrive18 drive18 MAG18 1k
rdrive19 drive19 MAG19 1k
rdrive20 drive20 MAG20 1k
rdrive21 drive21 MAG21 1k
rdrive22 drive22 MAG22 1k
rdrive23 drive23 MAG23 1k
rdrive24 drive24 MAG24 1k
rdrive25 drive25 MAG25 1k
rdrive26 drive26 MAG26 1k
rdrive27 drive27 MAG27 1k
rdrive28 drive28 MAG28 1k
rdrive29 drive29 MAG29 1k
rdrive30 drive30 MAG30 1k
rdrive31 drive31 MAG31 1k
rdrive32 drive32 SIGN0 1k
rdrive33 drive33 SIGN1 1k
rdrive34 drive34 SIGN2 1k
rdrive35 drive35 SIGN3 1k
rdrive36 drive36 SIGN4 1k
rdrive37 drive37 SIGN5 1k
rdrive38 drive38 SIGN6 1k
rdrive39 drive39 SIGN7 1k
.ends weight_bank_driver
