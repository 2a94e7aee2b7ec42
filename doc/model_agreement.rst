.. Written by model/agreement.py from signoff sim signoff/adfbamp.toml model and model_heavy at every corner (make model-params); do not edit.

.. list-table::
   :header-rows: 1

   * - Range
     - Corner
     - Load
     - Model UGB
     - Transistors UGB
     - Difference
     - Model PM
     - Transistors PM
   * - light
     - tt
     - 80 pF
     - 304.2 kHz
     - 306.1 kHz
     - -0.61%
     - 80.1 deg
     - 79.8 deg
   * - light
     - tt
     - 120 pF
     - 303.6 kHz
     - 305.7 kHz
     - -0.66%
     - 76.8 deg
     - 76.5 deg
   * - light
     - tt
     - 330 pF
     - 288.0 kHz
     - 290.0 kHz
     - -0.71%
     - 61.9 deg
     - 61.3 deg
   * - light
     - ss_cold
     - 80 pF
     - 267.7 kHz
     - 280.0 kHz
     - -4.40%
     - 79.8 deg
     - 78.6 deg
   * - light
     - ss_cold
     - 120 pF
     - 267.3 kHz
     - 279.6 kHz
     - -4.40%
     - 76.6 deg
     - 75.0 deg
   * - light
     - ss_cold
     - 330 pF
     - 254.1 kHz
     - 263.1 kHz
     - -3.40%
     - 61.8 deg
     - 58.9 deg
   * - light
     - ss_hot
     - 80 pF
     - 223.6 kHz
     - 229.5 kHz
     - -2.58%
     - 81.4 deg
     - 80.7 deg
   * - light
     - ss_hot
     - 120 pF
     - 223.4 kHz
     - 229.3 kHz
     - -2.58%
     - 78.9 deg
     - 77.9 deg
   * - light
     - ss_hot
     - 330 pF
     - 215.8 kHz
     - 220.5 kHz
     - -2.13%
     - 66.5 deg
     - 64.8 deg
   * - light
     - ff_cold
     - 80 pF
     - 297.0 kHz
     - 289.3 kHz
     - +2.64%
     - 79.5 deg
     - 80.0 deg
   * - light
     - ff_cold
     - 120 pF
     - 296.0 kHz
     - 288.8 kHz
     - +2.49%
     - 75.8 deg
     - 76.6 deg
   * - light
     - ff_cold
     - 330 pF
     - 276.2 kHz
     - 272.6 kHz
     - +1.30%
     - 59.3 deg
     - 61.0 deg
   * - light
     - ff_hot
     - 80 pF
     - 333.0 kHz
     - 324.5 kHz
     - +2.64%
     - 80.8 deg
     - 81.1 deg
   * - light
     - ff_hot
     - 120 pF
     - 332.4 kHz
     - 324.2 kHz
     - +2.56%
     - 77.7 deg
     - 78.2 deg
   * - light
     - ff_hot
     - 330 pF
     - 316.5 kHz
     - 311.0 kHz
     - +1.79%
     - 63.3 deg
     - 64.5 deg
   * - heavy
     - tt
     - 330 pF
     - 145.0 kHz
     - 145.3 kHz
     - -0.25%
     - 78.5 deg
     - 78.1 deg
   * - heavy
     - tt
     - 1 nF
     - 140.1 kHz
     - 140.5 kHz
     - -0.31%
     - 65.8 deg
     - 65.3 deg
   * - heavy
     - ss_cold
     - 330 pF
     - 126.2 kHz
     - 131.4 kHz
     - -4.00%
     - 78.3 deg
     - 77.0 deg
   * - heavy
     - ss_cold
     - 1 nF
     - 122.3 kHz
     - 126.6 kHz
     - -3.37%
     - 65.9 deg
     - 63.4 deg
   * - heavy
     - ss_hot
     - 330 pF
     - 105.2 kHz
     - 107.6 kHz
     - -2.28%
     - 80.1 deg
     - 79.2 deg
   * - heavy
     - ss_hot
     - 1 nF
     - 102.8 kHz
     - 104.9 kHz
     - -1.96%
     - 69.7 deg
     - 68.2 deg
   * - heavy
     - ff_cold
     - 330 pF
     - 143.6 kHz
     - 139.5 kHz
     - +2.93%
     - 77.5 deg
     - 78.0 deg
   * - heavy
     - ff_cold
     - 1 nF
     - 136.9 kHz
     - 134.2 kHz
     - +2.06%
     - 63.1 deg
     - 64.6 deg
   * - heavy
     - ff_hot
     - 330 pF
     - 160.7 kHz
     - 156.2 kHz
     - +2.90%
     - 77.4 deg
     - 77.8 deg
   * - heavy
     - ff_hot
     - 1 nF
     - 151.8 kHz
     - 148.6 kHz
     - +2.14%
     - 62.7 deg
     - 63.9 deg

Settling of the 200 mV step to 0.1% at the row's load (100 pF light, 1 nF heavy):

.. list-table::
   :header-rows: 1

   * - Range
     - Corner
     - Model
     - Transistors
     - Difference
   * - light
     - tt
     - 2.93 us
     - 2.79 us
     - +4.8%
   * - light
     - ss_cold
     - 3.23 us
     - 2.93 us
     - +10.3%
   * - light
     - ss_hot
     - 3.69 us
     - 3.47 us
     - +6.3%
   * - light
     - ff_cold
     - 3.06 us
     - 2.94 us
     - +4.2%
   * - light
     - ff_hot
     - 2.70 us
     - 2.68 us
     - +0.9%
   * - heavy
     - tt
     - 6.95 us
     - 6.77 us
     - +2.6%
   * - heavy
     - ss_cold
     - 7.96 us
     - 9.09 us
     - -12.4%
   * - heavy
     - ss_hot
     - 7.63 us
     - 7.79 us
     - -2.1%
   * - heavy
     - ff_cold
     - 8.76 us
     - 7.58 us
     - +15.6%
   * - heavy
     - ff_hot
     - 7.68 us
     - 6.08 us
     - +26.2%
