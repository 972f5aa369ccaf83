* 16-tap weight bank co-simulated in Icarus, driving the tap code pins

* The RTL is compiled into the run folder by the deck's control section
* (iverilog -g2012 -s weight_bank16_cosim -o weight_bank16.vvp), so runs share nothing.
.subckt weight_bank_driver16 VDIG VSS CLK RST_N RANGE LOAD LOAD_RANGE
+ SIGN0 SIGN1 SIGN2 SIGN3 SIGN4 SIGN5 SIGN6 SIGN7 SIGN8 SIGN9 SIGN10 SIGN11 SIGN12 SIGN13 SIGN14 SIGN15
+ MAG0 MAG1 MAG2 MAG3 MAG4 MAG5 MAG6 MAG7 MAG8 MAG9 MAG10 MAG11 MAG12 MAG13 MAG14 MAG15
+ MAG16 MAG17 MAG18 MAG19 MAG20 MAG21 MAG22 MAG23 MAG24 MAG25 MAG26 MAG27 MAG28 MAG29 MAG30 MAG31
+ MAG32 MAG33 MAG34 MAG35 MAG36 MAG37 MAG38 MAG39 MAG40 MAG41 MAG42 MAG43 MAG44 MAG45 MAG46 MAG47
+ MAG48 MAG49 MAG50 MAG51 MAG52 MAG53 MAG54 MAG55 MAG56 MAG57 MAG58 MAG59 MAG60 MAG61 MAG62 MAG63

* inputs into Icarus, WEIGHT held at 0
abank_in [CLK RST_N RANGE LOAD LOAD_RANGE
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS]
+ [bank_in0
+ bank_in1 bank_in2 bank_in3 bank_in4 bank_in5 bank_in6 bank_in7 bank_in8 bank_in9 bank_in10
+ bank_in11 bank_in12 bank_in13 bank_in14 bank_in15 bank_in16 bank_in17 bank_in18 bank_in19 bank_in20
+ bank_in21 bank_in22 bank_in23 bank_in24 bank_in25 bank_in26 bank_in27 bank_in28 bank_in29 bank_in30
+ bank_in31 bank_in32 bank_in33 bank_in34 bank_in35 bank_in36 bank_in37 bank_in38 bank_in39 bank_in40
+ bank_in41 bank_in42 bank_in43 bank_in44 bank_in45 bank_in46 bank_in47 bank_in48 bank_in49 bank_in50
+ bank_in51 bank_in52 bank_in53 bank_in54 bank_in55 bank_in56 bank_in57 bank_in58 bank_in59 bank_in60
+ bank_in61 bank_in62 bank_in63 bank_in64 bank_in65 bank_in66 bank_in67 bank_in68 bank_in69 bank_in70
+ bank_in71 bank_in72 bank_in73 bank_in74 bank_in75 bank_in76 bank_in77 bank_in78 bank_in79 bank_in80
+ bank_in81 bank_in82 bank_in83 bank_in84] bank_in_bridge
.model bank_in_bridge adc_bridge(in_low={vdig/2} in_high={vdig/2} rise_delay=10p fall_delay=10p)

abank [bank_in0
+ bank_in1 bank_in2 bank_in3 bank_in4 bank_in5 bank_in6 bank_in7 bank_in8 bank_in9 bank_in10
+ bank_in11 bank_in12 bank_in13 bank_in14 bank_in15 bank_in16 bank_in17 bank_in18 bank_in19 bank_in20
+ bank_in21 bank_in22 bank_in23 bank_in24 bank_in25 bank_in26 bank_in27 bank_in28 bank_in29 bank_in30
+ bank_in31 bank_in32 bank_in33 bank_in34 bank_in35 bank_in36 bank_in37 bank_in38 bank_in39 bank_in40
+ bank_in41 bank_in42 bank_in43 bank_in44 bank_in45 bank_in46 bank_in47 bank_in48 bank_in49 bank_in50
+ bank_in51 bank_in52 bank_in53 bank_in54 bank_in55 bank_in56 bank_in57 bank_in58 bank_in59 bank_in60
+ bank_in61 bank_in62 bank_in63 bank_in64 bank_in65 bank_in66 bank_in67 bank_in68 bank_in69 bank_in70
+ bank_in71 bank_in72 bank_in73 bank_in74 bank_in75 bank_in76 bank_in77 bank_in78 bank_in79 bank_in80
+ bank_in81 bank_in82 bank_in83 bank_in84]
+ [bank_out0
+ bank_out1 bank_out2 bank_out3 bank_out4 bank_out5 bank_out6 bank_out7 bank_out8 bank_out9 bank_out10
+ bank_out11 bank_out12 bank_out13 bank_out14 bank_out15 bank_out16 bank_out17 bank_out18 bank_out19 bank_out20
+ bank_out21 bank_out22 bank_out23 bank_out24 bank_out25 bank_out26 bank_out27 bank_out28 bank_out29 bank_out30
+ bank_out31 bank_out32 bank_out33 bank_out34 bank_out35 bank_out36 bank_out37 bank_out38 bank_out39 bank_out40
+ bank_out41 bank_out42 bank_out43 bank_out44 bank_out45 bank_out46 bank_out47 bank_out48 bank_out49 bank_out50
+ bank_out51 bank_out52 bank_out53 bank_out54 bank_out55 bank_out56 bank_out57 bank_out58 bank_out59 bank_out60
+ bank_out61 bank_out62 bank_out63 bank_out64 bank_out65 bank_out66 bank_out67 bank_out68 bank_out69 bank_out70
+ bank_out71 bank_out72 bank_out73 bank_out74 bank_out75 bank_out76 bank_out77 bank_out78 bank_out79] bank_logic
.model bank_logic d_cosim simulation="ivlng" sim_args=["weight_bank16.vvp"] delay=10p

* cell outputs: 100 ps edges, then 1 kohm into each code pin
abank_out [bank_out0
+ bank_out1 bank_out2 bank_out3 bank_out4 bank_out5 bank_out6 bank_out7 bank_out8 bank_out9 bank_out10
+ bank_out11 bank_out12 bank_out13 bank_out14 bank_out15 bank_out16 bank_out17 bank_out18 bank_out19 bank_out20
+ bank_out21 bank_out22 bank_out23 bank_out24 bank_out25 bank_out26 bank_out27 bank_out28 bank_out29 bank_out30
+ bank_out31 bank_out32 bank_out33 bank_out34 bank_out35 bank_out36 bank_out37 bank_out38 bank_out39 bank_out40
+ bank_out41 bank_out42 bank_out43 bank_out44 bank_out45 bank_out46 bank_out47 bank_out48 bank_out49 bank_out50
+ bank_out51 bank_out52 bank_out53 bank_out54 bank_out55 bank_out56 bank_out57 bank_out58 bank_out59 bank_out60
+ bank_out61 bank_out62 bank_out63 bank_out64 bank_out65 bank_out66 bank_out67 bank_out68 bank_out69 bank_out70
+ bank_out71 bank_out72 bank_out73 bank_out74 bank_out75 bank_out76 bank_out77 bank_out78 bank_out79]
+ [drive0
+ drive1 drive2 drive3 drive4 drive5 drive6 drive7 drive8 drive9 drive10
+ drive11 drive12 drive13 drive14 drive15 drive16 drive17 drive18 drive19 drive20
+ drive21 drive22 drive23 drive24 drive25 drive26 drive27 drive28 drive29 drive30
+ drive31 drive32 drive33 drive34 drive35 drive36 drive37 drive38 drive39 drive40
+ drive41 drive42 drive43 drive44 drive45 drive46 drive47 drive48 drive49 drive50
+ drive51 drive52 drive53 drive54 drive55 drive56 drive57 drive58 drive59 drive60
+ drive61 drive62 drive63 drive64 drive65 drive66 drive67 drive68 drive69 drive70
+ drive71 drive72 drive73 drive74 drive75 drive76 drive77 drive78 drive79] bank_out_bridge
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
rdrive32 drive32 MAG32 1k
rdrive33 drive33 MAG33 1k
rdrive34 drive34 MAG34 1k
rdrive35 drive35 MAG35 1k
rdrive36 drive36 MAG36 1k
rdrive37 drive37 MAG37 1k
rdrive38 drive38 MAG38 1k
rdrive39 drive39 MAG39 1k
rdrive40 drive40 MAG40 1k
rdrive41 drive41 MAG41 1k
rdrive42 drive42 MAG42 1k
rdrive43 drive43 MAG43 1k
rdrive44 drive44 MAG44 1k
rdrive45 drive45 MAG45 1k
rdrive46 drive46 MAG46 1k
rdrive47 drive47 MAG47 1k
rdrive48 drive48 MAG48 1k
rdrive49 drive49 MAG49 1k
rdrive50 drive50 MAG50 1k
rdrive51 drive51 MAG51 1k
rdrive52 drive52 MAG52 1k
rdrive53 drive53 MAG53 1k
rdrive54 drive54 MAG54 1k
rdrive55 drive55 MAG55 1k
rdrive56 drive56 MAG56 1k
rdrive57 drive57 MAG57 1k
rdrive58 drive58 MAG58 1k
rdrive59 drive59 MAG59 1k
rdrive60 drive60 MAG60 1k
rdrive61 drive61 MAG61 1k
rdrive62 drive62 MAG62 1k
rdrive63 drive63 MAG63 1k
rdrive64 drive64 SIGN0 1k
rdrive65 drive65 SIGN1 1k
rdrive66 drive66 SIGN2 1k
rdrive67 drive67 SIGN3 1k
rdrive68 drive68 SIGN4 1k
rdrive69 drive69 SIGN5 1k
rdrive70 drive70 SIGN6 1k
rdrive71 drive71 SIGN7 1k
rdrive72 drive72 SIGN8 1k
rdrive73 drive73 SIGN9 1k
rdrive74 drive74 SIGN10 1k
rdrive75 drive75 SIGN11 1k
rdrive76 drive76 SIGN12 1k
rdrive77 drive77 SIGN13 1k
rdrive78 drive78 SIGN14 1k
rdrive79 drive79 SIGN15 1k
.ends weight_bank_driver16
