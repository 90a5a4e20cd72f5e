Known waveforms for the measurements of benches/compare.sp
* The test appends the bench's .tran line and .control block. Every edge below sits at a time
* that gives a round answer, and each figure differs between the two senses and the two
* slices, so that a swapped sense, slice or edge shows.

* SUPPLY AND METERS
vsup vdd 0 1.8
vmeter_boost vdd vdd_boost 0
vmeter_plain vdd vdd_plain 0
* 100 uA for 1 ns in each cycle, 180 fJ in the second; the plain slice draws half
iload_boost vdd_boost 0 pwl(0 0 1n 0 1.001n 100u 2n 100u 2.001n 0 10n 0 10.001n 100u 11n 100u 11.001n 0)
iload_plain vdd_plain 0 pwl(0 0 1n 0 1.001n 50u 2n 50u 2.001n 0 10n 0 10.001n 50u 11n 50u 11.001n 0)

* SAE
* Half supply at 2.30 and 11.30 ns (boosted), 2.28 and 11.28 ns (plain). 10 fC goes into the boosted
* pin as SAE rises (18 fJ) and comes back out as it falls, which must not count.
vsae_src sae 0 pwl(0 0 2.25n 0 2.35n 1.8 4n 1.8 4.1n 0 11.25n 0 11.35n 1.8 13n 1.8 13.1n 0)
vsaep_src saep 0 pwl(0 0 2.23n 0 2.33n 1.8 4n 1.8 4.1n 0 11.23n 0 11.33n 1.8 13n 1.8 13.1n 0)
vsae_boost sae sae_pin 0
vsae_plain saep sae_pinp 0
isae_boost sae_pin 0 pwl(0 0 11.25n 0 11.251n 100u 11.35n 100u 11.351n 0 13n 0 13.001n -100u 13.1n -100u 13.101n 0)
isae_plain sae_pinp 0 pwl(0 0 11.25n 0 11.251n 50u 11.35n 50u 11.351n 0)

* LATCH NODES
* SN sits 40 mV (first sense) and 20 mV (second) below SNB as SAE starts, and crosses half supply
* 200 and 400 ps after SAE (boosted), 300 and 500 ps (plain).
vsnb snb 0 1.8
vsn sn 0 pwl(0 1.8 1n 1.8 1.1n 1.76 2.4n 1.76 2.6n 0.04 2.61n 0 4.3n 0 4.5n 1.8 10n 1.8 10.1n 1.78 11.6n 1.78 11.8n 0.02 11.81n 0 13.3n 0 13.5n 1.8)
vsnbp snbp 0 1.8
vsnp snp 0 pwl(0 1.8 1n 1.8 1.1n 1.76 2.48n 1.76 2.68n 0.04 2.69n 0 4.3n 0 4.5n 1.8 10n 1.8 10.1n 1.78 11.68n 1.78 11.88n 0.02 11.89n 0 13.3n 0 13.5n 1.8)

* TAILS AND PLATE
* The boosted tail is below 0.1 V 90 ps after SAE in the first sense and 136 ps in the second,
* the plain tail 44 ps after its own SAE. The falling tail drags the plate to 1.2 V, above half
* supply, then the one-shot takes it through half supply 250 and 200 ps after SAE and restores it
* while SAE is still high.
.subckt fake_sa_boost ground
vtail tail ground pwl(0 1 2.3n 1 2.4n 0 2.5n -0.08 2.7n 0 10n 0 10.5n 1.1 11.3n 1.1 11.45n 0 11.55n -0.05 11.7n 0)
vplate boost ground pwl(0 1.8 2.3n 1.8 2.36n 1.2 2.42n 1.8 2.5n 1.8 2.6n 0 3.2n 0 3.3n 1.8 11.3n 1.8 11.36n 1.2 11.42n 1.8 11.45n 1.8 11.55n 0 12.2n 0 12.3n 1.8)
.ends fake_sa_boost
.subckt fake_sa_plain ground
vtail tail ground pwl(0 0.9 2.28n 0.9 2.33n 0 10n 0 10.5n 0.9 11.28n 0.9 11.33n 0)
.ends fake_sa_plain
.subckt fake_slice_boost ground
xsa ground fake_sa_boost
.ends fake_slice_boost
.subckt fake_slice_plain ground
xsa ground fake_sa_plain
.ends fake_slice_plain
xdut 0 fake_slice_boost
xref 0 fake_slice_plain
