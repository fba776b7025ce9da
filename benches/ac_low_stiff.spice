* Pribal small-signal response in low gain on a stiff supply

* Short the fixture's 1 ohm feed, so VDD is held by the source alone
vstiff supply vdd 0

.include benches/ac_low.spice
