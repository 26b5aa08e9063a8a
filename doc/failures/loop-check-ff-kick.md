# Check run's start-up kick at ff

Once the check run at ff started from the settling form's operating point, it counted every division
right but gave one DN pulse where two are needed (loop bench's check deck at ff, schematic, outside
signoff at commit db8c387, reference delay 3.443 ns):

| Divider edge (ns) | Count | Ring (GHz) | vtune at the edge (V) | PFD pulse (ps) |
|---|---|---|---|---|
| 10.44 | 31 | 4.55 | 0.337 | 6983 |
| 17.23 | 16 | 4.01 | 0.321 | 5777 |
| 21.21 | 13 | 3.80 | 0.307 | 1755 |
| 24.62 | 13 | 3.71 | 0.292 | 1161 |
| 28.12 | 15 | 3.55 | 0.273 | 662 |
| 32.35 | 11 | | 0.243 | −1104 |
| 37.62 | 14 | 2.88 | 0.251 | 169 |
| 42.54 | 13 | 3.27 | 0.264 | 1085 |
| 46.53 | 13 | 3.41 | 0.269 | 1071 |

## Cause

The oscillator holds the ring until the second or third reference edge, and the PFD holds UP on from
the first reference edge until the divider's first edge 7 ns later. At ff the pump's current is
higher and the filter's capacitors are smaller than at tt (rspread and cspread of 0.8), so vtune rises
from its preset 0.228 V to 0.337 V before the ring runs, and the ring starts at 4.5 GHz against
3.3 GHz. The divider then makes up the lost cycle with UP pulses that shrink while C1 and C3 hand their
charge on to C2, and vtune falls below its preset. The reference is held back at 27.45 ns, in the
middle of that pull-in, so one DN pulse follows and the loop is pulling up again after it.

The start is not the cause: the same kick gave 9 UP and one DN pulse at tt before the pump trim change
(note "Check run saw UP pulses only").

## Proposed fix

Not tried. Keeping the pump off (or vctrl forced at its preset) while the oscillator holds the ring
would remove the kick at every corner. The power run's forced start, released on a divider edge with
the reference then held back, would also give both signs from lock, but it changes the check run's
lead-in.
