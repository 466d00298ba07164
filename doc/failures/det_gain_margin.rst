Detector step too close to the threshold at ff_hot
==================================================

Symptom
-------

Once the receive bench ran at reltol=1e-5, its step agreed with the detector
alone, and the honest step at ff_hot was close to the threshold. The detector
bench gave 3.32 mV for 12.9 mV on the gate at ff_hot
(``signoff sim signoff/howl.toml detector --corner ff_hot``, schematic), and
the L-match then put about 12 mV on the gate, so the receiver saw about
2.9 mV. The threshold of 8 LSB, with the plan's LSB of 0.216 mV at 70 C and
up to half an LSB of residual, is 1.73 to 1.84 mV, which left 1.9 to 2.2 dB.

Cause
-----

The detector's conversion gain falls with temperature (A_det 3.73 at ff_hot
against 4.11 at tt), and the threshold, set in LSB under a constant-gm
bias, rises with it.

Fix
---

The detector feed went from four to five units and each bleed from three to
four, which raises the pair current by a quarter while the diode current
stays about the same. A_det rose to 4.62 at ff_hot and 5.21 at tt, the step
at 12.9 mV to 4.00 mV and 4.89 mV, and the listening current at tt from
3.03 uA to 3.31 uA (listen bench, schematic). The threshold code stays at 8,
because the model's threshold over noise is set by it.

On the extracted core, with the L-match solved again for it, the receive
bench read steps of 3.87 mV at tt, 4.73 mV at ss_cold and 3.12 mV at ff_hot
(``signoff sim signoff/howl.toml receive --corner C``). Against 8.5 LSB at
the plan's LSB (1.61, 1.46 and 1.84 mV) that leaves 3.8, 5.1 and 2.3 dB.
