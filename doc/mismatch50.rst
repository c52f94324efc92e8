Mixer branch balance over 50 mismatch samples
=============================================

Written by ``make mismatch50`` (``python3 -m hagmix.sampling``) from the runs ``signoff sim signoff/hagmix.toml mixer --samples 50`` of 2026-12-20 on the extracted core, other blocks schematic. Sigma is the sample standard deviation.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - Amplitude mean (dB)
     - Amplitude sigma (dB)
     - Phase mean (degrees)
     - Phase sigma (degrees)
     - Gain mean (dB)
     - Gain sigma (dB)
   * - fast_cold
     - 50
     - 0.231
     - 0.112
     - -2.306
     - 1.192
     - 9.605
     - 0.365
   * - slow_hot
     - 50
     - -0.359
     - 0.281
     - 1.223
     - 2.127
     - 7.275
     - 0.449
