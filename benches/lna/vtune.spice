* Feedback-device control: the nominal, the same at every corner and sample, and the ends of
* the tuning range. The own rows at the low end name it again in signoff/lna.toml.
.param vtune = 1.2
.param vtune_low = 0.95
.param vtune_high = 1.2
