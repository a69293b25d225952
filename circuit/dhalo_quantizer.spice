.subckt dhalo_quantizer vdd vss inp inn clk cal ilad vbn vcmq trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_3 trim2_2 trim2_1 trim2_0 trim3_3 trim3_2 trim3_1 trim3_0 trim4_3 trim4_2 trim4_1
+ trim4_0 trim5_3 trim5_2 trim5_1 trim5_0 trim6_3 trim6_2 trim6_1 trim6_0 trim7_3 trim7_2
+ trim7_1 trim7_0 d1 d2 d3 d4 d5 d6 d7 db1 db2 db3 db4 db5 db6 db7

* LADDER AND CLOCK
xladder vss ilad t1 t2 t3 vcmq t5 t6 t7 dhalo_ladder
xclock vdd vss clk clkq dhalo_clock

* COMPARATORS
xcmp1 vdd vss inp inn t1 t7 vcmq cal clkq vbn trim1_3 trim1_2 trim1_1 trim1_0 d1 db1 dhalo_comparator
xcmp2 vdd vss inp inn t2 t6 vcmq cal clkq vbn trim2_3 trim2_2 trim2_1 trim2_0 d2 db2 dhalo_comparator
xcmp3 vdd vss inp inn t3 t5 vcmq cal clkq vbn trim3_3 trim3_2 trim3_1 trim3_0 d3 db3 dhalo_comparator
xcmp4 vdd vss inp inn vcmq vcmq vcmq cal clkq vbn trim4_3 trim4_2 trim4_1 trim4_0 d4 db4 dhalo_comparator
xcmp5 vdd vss inp inn t5 t3 vcmq cal clkq vbn trim5_3 trim5_2 trim5_1 trim5_0 d5 db5 dhalo_comparator
xcmp6 vdd vss inp inn t6 t2 vcmq cal clkq vbn trim6_3 trim6_2 trim6_1 trim6_0 d6 db6 dhalo_comparator
xcmp7 vdd vss inp inn t7 t1 vcmq cal clkq vbn trim7_3 trim7_2 trim7_1 trim7_0 d7 db7 dhalo_comparator

* WIRE LOADS
xcw1 inp vss cparasitic c=10f $ input bus past seven comparators
xcw2 inn vss cparasitic c=10f $ matches xcw1
xcw3 clkq vss cparasitic c=15f $ clock bus to seven latches
xcw4 vbn vss cparasitic c=8f $ bias line to seven comparators
xcw5 cal vss cparasitic c=8f $ cal line to seven comparators
xcw6 t1 vss cparasitic c=4f $ tap to two comparators
xcw7 t2 vss cparasitic c=4f $ tap to two comparators
xcw8 t3 vss cparasitic c=4f $ tap to two comparators
xcw9 vcmq vss cparasitic c=4f $ tap to two comparators
xcw10 t5 vss cparasitic c=4f $ tap to two comparators
xcw11 t6 vss cparasitic c=4f $ tap to two comparators
xcw12 t7 vss cparasitic c=4f $ tap to two comparators
xcw13 d1 vss cparasitic c=3f $ latch output to the cell edge
xcw14 db1 vss cparasitic c=3f $ latch output to the cell edge
xcw15 d2 vss cparasitic c=3f $ latch output to the cell edge
xcw16 db2 vss cparasitic c=3f $ latch output to the cell edge
xcw17 d3 vss cparasitic c=3f $ latch output to the cell edge
xcw18 db3 vss cparasitic c=3f $ latch output to the cell edge
xcw19 d4 vss cparasitic c=3f $ latch output to the cell edge
xcw20 db4 vss cparasitic c=3f $ latch output to the cell edge
xcw21 d5 vss cparasitic c=3f $ latch output to the cell edge
xcw22 db5 vss cparasitic c=3f $ latch output to the cell edge
xcw23 d6 vss cparasitic c=3f $ latch output to the cell edge
xcw24 db6 vss cparasitic c=3f $ latch output to the cell edge
xcw25 d7 vss cparasitic c=3f $ latch output to the cell edge
xcw26 db7 vss cparasitic c=3f $ latch output to the cell edge
.ends dhalo_quantizer
