# Design failures

Each entry is a failure met while the design was built, with its cause and the fix that went in.

## Capacitor bottom plate driven to -0.83 V at disable

The first ramp core shorted the array's plates with a 4 um switch and discharged X through a second switch to VSS. In the ramp core's development run at tt (ideal 200 nA and 5 uA stand-ins), Y fell to -0.83 V when EN went low after a ramp. Shorting the plates lifts Y, which turns on the 11 mirror units of M4; they pull X down within about 10 ns, far faster than the shorting switch can empty the array, so the array's 2.3 V drags Y below ground. The fix grounds Y through a strong switch and empties X through a long-gate switch (W/L = 1/8), so the array discharges through Y's switch with Y held near ground. The same run then gave a lowest Y of -28 mV and X below 10 mV 2 us after EN fell.
