# noise: V-to-I branches at four times the current still miss 15 ps

The oscillator's reference, its copy filter, both V-to-I branches and the copies into dn were scaled to four
times their current (every FinFET of those branches at four times its fins, RT, RM and RF1 to RF3 at a
quarter, CR1, CR2, CF and CF1 to CF3 at four times), with ND at 128 fins so that the mirror becomes 1:2.5, and
the servo's compensation CC went from 50 fF to 20 pF. Only the tail run was repeated on that cell (the
committed noise_tail.sp deck on the netlist changed as `python3 -m model.noise_bench` changes it, at the bias
point of the run at commit c9a8783). Its tail spectrum, scaled onto that run's tail share with the ring's
sensitivity unchanged, gives 15.7 ps for the tail and 17.0 ps in all. This is arithmetic on spectra, not a
run of the changed oscillator, and the tail current rose from 311 to 349 uA, which the ring's table and
sensitivity would also move.

It fell short because most groups did not halve as the square root of their current would suggest. At
10 MHz the centre branch's NM5 went only from 16.1 to 15.6 pA/rtHz at the tail and NPF from 19.0 to 18.4, and
the cause is not found yet. Without the larger CC the servo took the lead (NPL2 alone 28.7 pA/rtHz), because
ND's output conductance grew fourfold. Scaling current is not the fix on its own. The branches that add and subtract
currents of about 30 uA into dn (reference, tune and centre) each bring their full noise for a net 31 uA, and
the 1:10 mirror multiplies all of it.
