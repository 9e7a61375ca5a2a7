* One-pole loop with a known return ratio, probed as the loop bench probes an amplifier

* Amplifier: 1 mS into 100 kOhm and 1 nF, inverting from the divider's middle
Gamp out 0 mid 0 1m
Rout out 0 100k
Cout out 0 1n

* Feedback: 100 kOhm over 100 kOhm, with 1 nF at its input
* The divider's input stands for the OTA's gate side and draws current, as the bench's gates do at
* high frequency.
Cin gate 0 1n
Rtop gate mid 100k
Rbottom mid 0 100k

* Probe: plus side at the gate side, test current into the driven side
Vprobe gate out dc 0 ac 0
Iprobe 0 out dc 0 ac 0

.control
alter vprobe acmag = 1
ac dec 10 1 1e9
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 10 1 1e9

* Insert the bench's combination here
COMBINATION

* Compare with the return ratio of the amplifier's transconductance
* T = gm/2 times the impedance at out, 100 kOhm || 200 kOhm || 2 nF.
setplot ac1
let measured = return_ratio(voltage_ratio(ac1.v(gate), ac1.v(out)), current_ratio(ac2.i(vprobe)))
let s = j(2*pi*frequency)
let known = 1e-3/2/(1/100e3 + 1/200e3 + s*2e-9)
let error = mag(measured/known - 1)
let worst_error = vecmax(error)
let dc_ratio = real(measured[0])
echo "worst_error = $&worst_error"
echo "dc_ratio = $&dc_ratio"
.endc
.end
