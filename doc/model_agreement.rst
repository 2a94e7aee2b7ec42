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
     - 304.8 kHz
     - 306.7 kHz
     - -0.62%
     - 80.0 deg
     - 79.7 deg
   * - light
     - tt
     - 120 pF
     - 304.4 kHz
     - 306.5 kHz
     - -0.69%
     - 76.7 deg
     - 76.4 deg
   * - light
     - tt
     - 330 pF
     - 289.1 kHz
     - 291.3 kHz
     - -0.76%
     - 61.6 deg
     - 61.0 deg
   * - light
     - ss_cold
     - 80 pF
     - 268.3 kHz
     - 280.7 kHz
     - -4.44%
     - 79.7 deg
     - 78.5 deg
   * - light
     - ss_cold
     - 120 pF
     - 268.0 kHz
     - 280.5 kHz
     - -4.45%
     - 76.5 deg
     - 74.9 deg
   * - light
     - ss_cold
     - 330 pF
     - 255.4 kHz
     - 264.5 kHz
     - -3.42%
     - 61.6 deg
     - 58.4 deg
   * - light
     - ss_hot
     - 80 pF
     - 223.9 kHz
     - 229.9 kHz
     - -2.60%
     - 81.4 deg
     - 80.7 deg
   * - light
     - ss_hot
     - 120 pF
     - 223.8 kHz
     - 229.8 kHz
     - -2.61%
     - 78.8 deg
     - 77.8 deg
   * - light
     - ss_hot
     - 330 pF
     - 216.6 kHz
     - 221.4 kHz
     - -2.15%
     - 66.4 deg
     - 64.5 deg
   * - light
     - ff_cold
     - 80 pF
     - 297.6 kHz
     - 289.9 kHz
     - +2.64%
     - 79.4 deg
     - 79.9 deg
   * - light
     - ff_cold
     - 120 pF
     - 296.8 kHz
     - 289.6 kHz
     - +2.48%
     - 75.6 deg
     - 76.4 deg
   * - light
     - ff_cold
     - 330 pF
     - 277.1 kHz
     - 273.9 kHz
     - +1.17%
     - 58.9 deg
     - 60.6 deg
   * - light
     - ff_hot
     - 80 pF
     - 333.5 kHz
     - 324.9 kHz
     - +2.64%
     - 80.7 deg
     - 81.1 deg
   * - light
     - ff_hot
     - 120 pF
     - 333.0 kHz
     - 324.8 kHz
     - +2.54%
     - 77.6 deg
     - 78.1 deg
   * - light
     - ff_hot
     - 330 pF
     - 317.3 kHz
     - 312.0 kHz
     - +1.70%
     - 63.0 deg
     - 64.2 deg
   * - heavy
     - tt
     - 330 pF
     - 145.4 kHz
     - 145.7 kHz
     - -0.26%
     - 78.5 deg
     - 78.1 deg
   * - heavy
     - tt
     - 1 nF
     - 140.6 kHz
     - 141.1 kHz
     - -0.34%
     - 65.7 deg
     - 65.3 deg
   * - heavy
     - ss_cold
     - 330 pF
     - 126.4 kHz
     - 131.7 kHz
     - -4.01%
     - 78.3 deg
     - 76.9 deg
   * - heavy
     - ss_cold
     - 1 nF
     - 122.6 kHz
     - 126.9 kHz
     - -3.37%
     - 65.8 deg
     - 63.2 deg
   * - heavy
     - ss_hot
     - 330 pF
     - 105.4 kHz
     - 107.9 kHz
     - -2.29%
     - 80.2 deg
     - 79.3 deg
   * - heavy
     - ss_hot
     - 1 nF
     - 103.3 kHz
     - 105.4 kHz
     - -1.99%
     - 69.9 deg
     - 68.4 deg
   * - heavy
     - ff_cold
     - 330 pF
     - 144.0 kHz
     - 139.9 kHz
     - +2.93%
     - 77.5 deg
     - 78.0 deg
   * - heavy
     - ff_cold
     - 1 nF
     - 137.5 kHz
     - 134.8 kHz
     - +2.00%
     - 63.1 deg
     - 64.6 deg
   * - heavy
     - ff_hot
     - 330 pF
     - 160.8 kHz
     - 156.2 kHz
     - +2.96%
     - 79.1 deg
     - 79.5 deg
   * - heavy
     - ff_hot
     - 1 nF
     - 155.5 kHz
     - 151.9 kHz
     - +2.38%
     - 66.7 deg
     - 67.8 deg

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
     - +5.3%
   * - light
     - ss_cold
     - 3.22 us
     - 2.92 us
     - +10.3%
   * - light
     - ss_hot
     - 3.70 us
     - 3.47 us
     - +6.6%
   * - light
     - ff_cold
     - 3.07 us
     - 2.93 us
     - +4.7%
   * - light
     - ff_hot
     - 2.71 us
     - 2.67 us
     - +1.2%
   * - heavy
     - tt
     - 6.84 us
     - 6.68 us
     - +2.5%
   * - heavy
     - ss_cold
     - 7.86 us
     - 9.11 us
     - -13.7%
   * - heavy
     - ss_hot
     - 7.58 us
     - 7.52 us
     - +0.8%
   * - heavy
     - ff_cold
     - 8.77 us
     - 7.45 us
     - +17.7%
   * - heavy
     - ff_hot
     - 5.85 us
     - 5.60 us
     - +4.6%
