# Duty corrector: loop rang at ff, 480 MHz

With a 2 uA OTA tail and a 0.6/8 um NMOS mirror, the duty bench at ff (schematic, 480 MHz code, bias block in the bench) rang with a period near 100 ns: the duty swung by 3 % at 0.3 us and still by 0.6 % at 0.75 us, so the measured stretch was refused as not settled.
At ff and 480 MHz the duty moves by about 5 % for each volt on the starve gate, three times as much as at 256 MHz and tt, which put the crossover near the 8 MHz sense pole; the large mirror added a pole near 10 MHz.
The tail is now 1 uA and the mirror 0.3/4 um: the same bench at ff settles within 0.5 % by 0.29 us and reads 50.00 % at 480 MHz and 50.02 % at 256 MHz.
The smaller mirror raises the OTA's offset spread to 2.6 mV (1 sigma, 30-sample DC mismatch run at tt, schematic), still inside 10 mV at 3 sigma.
