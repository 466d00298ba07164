Calibration residual share above 1 % with the search pole and votes
===================================================================

Symptom
-------

With the 8 pF search capacitor between det and rep and bits 1 and 0 each
kept by a majority of three decisions, the model still leaves 3.6 to 9.9 %
of calibrations with a residual over 0.25 mV, against a target of 1 % at
every corner. The lowest share is that of ff_hot at 0 C. The figures below
come from the model bench on the schematic howl_det (``signoff sim`` of the
model bench with the detector's layout left out, at tt, ss_cold and ff_hot,
each with its runs at 0 and 70 C), on the design with the search capacitor,
the votes and the rf_in shunt as it stood on top of cd86ca4. Within a
corner every search sees the same 20,000 drawn offsets and DAC weights and
the same noise seed.

.. list-table::
   :header-rows: 1

   * - Search
     - tt, 27 C
     - ss_cold, 0 C
     - ff_hot, 70 C
     - tt, 70 C
     - ss_cold, 70 C
   * - Listening noise, no votes (the previous search)
     - 27.6 %
     - 27.3 %
     - 30.9 %
     - 33.3 %
     - 34.8 %
   * - Listening noise, votes
     - 19.5 %
     - 19.5 %
     - 23.1 %
     - 24.5 %
     - 27.0 %
   * - Search pole, no votes
     - 9.0 %
     - 7.8 %
     - 12.9 %
     - 13.9 %
     - 14.0 %
   * - Search pole and votes
     - 5.5 %
     - 4.6 %
     - 8.6 %
     - 9.1 %
     - 9.9 %

The first percentile of threshold over noise stays above 4 at 70 C (4.90
at tt, 4.71 at ss_cold, 5.05 at ff_hot).

Cause
-----

The search pole lowers the noise at the detector output from 252 to 131 uV
rms at tt, but not all of what is left changes from one decision to the
next. From the search state's .noise at tt, 60 uV lies below 10 kHz and is
shared by every decision of the 44 us search, 78 uV lies above 300 kHz and
is white between decisions, and 87 uV lies between. The correlation is 0.32
one period apart and still 0.08 across the whole search. The shared part
moves the null that the whole search finds, which no vote removes, and the
white part still decides bits 2 to 6 and the sign once each.

The LSB of the schematic DAC is 0.25 mV at tt and 0.29 mV at 70 C. A final
code one LSB away from the best one leaves 0.5 to 1.5 LSB, which is over
0.25 mV in about half of the cases at tt and in more at 70 C.

Fix
---

None within this stage. The three attempts are the rows above: the search
pole alone, the votes alone and both, as built. A study on the tt spectra
ahead of the design, with no project run behind it, gave 5.9 to 9.0 % for
a search pole of 4 to 10 pF without votes and still 1.6 % with up to nine
votes on bits 2 to 0, some 190 us of calibration. Further votes cost a
period each inside the 100 us that the calibration may take and cannot
reach the shared noise. Reaching 1 % would take the noise below some
10 kHz down, with a larger stage 1 input pair and larger detector loads or
a chopped first stage, together with a smaller LSB. The share is printed as
it is and stays on the pending list.
