# Top level: ring output shorted to a divider modulus bit

The first transistor loop at tt (schematic) never produced a DIV edge, and CLK_OUT stayed high.
The top level named the ring's outputs p0 to p3 and took the divider's modulus bits on ports P0 to P2;
SPICE names are not case sensitive, so ring output p0 was tied to the logic's modulus bit through its kit buffer, which stopped the ring.
ngspice gave no warning beyond ignoring the `.ic` on the ring nodes, which now sat on ports.
The ring nets are now ring_p0 to ring_n3 and the modulus ports DIVP2 to DIVP0.
