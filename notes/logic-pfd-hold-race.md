# Logic: the model's phase detector froze after a hop

In the neighbouring-hop run on the fitted tt card, UP and DN never pulsed again after the hop from
N = 11 to 12 at 11.5 us. BB stayed at 0, so the integral path ran the code down by 300 codes and
every later hop failed with up to 15 ns of phase error (model, logic bench). The hold started on
the REF rising edge, 80 ps after UP and DN had both risen, so it cleared them while the phase
detector's own reset (an AND gate with a 150 ps rise and a 20 ps fall) was still pending. The
gate's rise was then posted after its fall and its output stayed high, which held both flip-flops
cleared for the rest of the run. The logic now starts the divider and PFD hold on REF's falling
edge, where a locked phase detector is idle, and still releases them on the rising edge for the
zero-phase restart. In hardware this also keeps the hold from cutting an UP or DN pulse short.
The same run now relocks every neighbouring hop to within 45 ps 2 us after it.
