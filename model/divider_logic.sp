* Divider model, N = 8 + P
.subckt divider_logic CLK P2 P1 P0 RSTB DIV

* count 0 to N-1 on each CLK rise
ahold RSTB clear divider_inverter
acount0 following0 CLK NULL clear count0 NULL divider_flop
acount1 following1 CLK NULL clear count1 NULL divider_flop
acount2 following2 CLK NULL clear count2 NULL divider_flop
acount3 following3 CLK NULL clear count3 NULL divider_flop

* next count and terminal count, tables written by model/divider_tables.py
anext0 [count0 count1 count2 count3 P0 P1 P2] following0 divider_next0
.model divider_next0 d_lut(table_values="10101010101010101010101000101010101010101010101010101010100010101010101010101010101010101010001010101010101010101010101010101000" rise_delay=10p fall_delay=10p input_load=0)
anext1 [count0 count1 count2 count3 P0 P1 P2] following1 divider_next1
.model divider_next1 d_lut(table_values="01100110011001100110011001100110011001100010011001100110010001100110011001100110011001100110011001100110011000100110011001100100" rise_delay=10p fall_delay=10p input_load=0)
anext2 [count0 count1 count2 count3 P0 P1 P2] following2 divider_next2
.model divider_next2 d_lut(table_values="00011110000111100001111000011110000111100001111000011110000111100001111000001110000111100001011000011110000110100001111000011100" rise_delay=10p fall_delay=10p input_load=0)
anext3 [count0 count1 count2 count3 P0 P1 P2] following3 divider_next3
.model divider_next3 d_lut(table_values="00000000111111100000000101111110000000011011111000000001110111100000000111101110000000011111011000000001111110100000000111111100" rise_delay=10p fall_delay=10p input_load=0)
aterminal [count0 count1 count2 count3 P0 P1 P2] last divider_terminal
.model divider_terminal d_lut(table_values="00000001000000000000000010000000000000000100000000000000001000000000000000010000000000000000100000000000000001000000000000000010" rise_delay=10p fall_delay=10p input_load=0)

* retime the terminal count so DIV rises one flop delay after CLK
aoutput last CLK NULL clear DIV NULL divider_flop

.model divider_flop d_dff(clk_delay=1p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p ic=0
+ data_load=0 clk_load=0 set_load=0 reset_load=0)
.model divider_inverter d_inverter(rise_delay=10p fall_delay=10p input_load=0)
.ends divider_logic
