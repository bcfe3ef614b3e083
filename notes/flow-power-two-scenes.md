# Flow: power read zero at the second corner

The stock flow's final report reads the power at each of its corners. In a session that had
loaded both the slow and the fast Liberty, the corner asked second read 0 W in every group, and
the flow's own report printed no table for its second corner. The corner asked first read 6.54
mW (slow) or 10.07 mW (fast), neither of which a session with that corner alone repeats.

Cause: not found. The timer's power analysis in this OpenROAD build does not serve two corners
in one session. Fix: the script reads the power in an OpenROAD session of its own with the
typical Liberty alone (1.20 V, 25 degC), the corner at which the specification holds the IP's
power. Sessions of their own at each corner read 3.85 mW (slow), 4.84 mW (typical) and 6.05 mW
(fast) on the routed logic of the 40 % run (notes/flow-route-cost.md), with every net toggling
on one REF cycle in ten.
