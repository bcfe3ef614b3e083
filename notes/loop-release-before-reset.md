# Loop: RSTB high before the logic's reset is clocked in

RST_N is low from time 0 in the bench, so it never falls, and the cosim first applies the logic's reset on the first REF edge.
After a change of the logic, RSTB read high for the first 7.7 ns of the start-up run at tt, until that edge.
The bench counted that edge as a second release and stopped at tt.
Only RSTB edges after the first register write now count as releases, and RSTB must be low by then.
The divider runs for those first few ns in the transistor deck and is then held in reset until the logic's own release.
