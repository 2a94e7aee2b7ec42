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
     - 307.3 kHz
     - -0.81%
     - 80.0 deg
     - 79.5 deg
   * - light
     - tt
     - 120 pF
     - 304.5 kHz
     - 307.1 kHz
     - -0.86%
     - 76.7 deg
     - 76.1 deg
   * - light
     - tt
     - 330 pF
     - 289.3 kHz
     - 291.8 kHz
     - -0.86%
     - 61.6 deg
     - 60.7 deg
   * - light
     - ss_cold
     - 80 pF
     - 268.3 kHz
     - 281.4 kHz
     - -4.63%
     - 79.7 deg
     - 78.3 deg
   * - light
     - ss_cold
     - 120 pF
     - 268.1 kHz
     - 281.1 kHz
     - -4.63%
     - 76.5 deg
     - 74.6 deg
   * - light
     - ss_cold
     - 330 pF
     - 255.6 kHz
     - 265.0 kHz
     - -3.53%
     - 61.6 deg
     - 58.1 deg
   * - light
     - ss_hot
     - 80 pF
     - 224.0 kHz
     - 230.4 kHz
     - -2.81%
     - 81.4 deg
     - 80.5 deg
   * - light
     - ss_hot
     - 120 pF
     - 223.8 kHz
     - 230.3 kHz
     - -2.82%
     - 78.8 deg
     - 77.7 deg
   * - light
     - ss_hot
     - 330 pF
     - 216.7 kHz
     - 221.8 kHz
     - -2.31%
     - 66.4 deg
     - 64.3 deg
   * - light
     - ff_cold
     - 80 pF
     - 297.7 kHz
     - 290.6 kHz
     - +2.45%
     - 79.4 deg
     - 79.7 deg
   * - light
     - ff_cold
     - 120 pF
     - 297.0 kHz
     - 290.3 kHz
     - +2.30%
     - 75.6 deg
     - 76.2 deg
   * - light
     - ff_cold
     - 330 pF
     - 277.4 kHz
     - 274.5 kHz
     - +1.05%
     - 58.9 deg
     - 60.3 deg
   * - light
     - ff_hot
     - 80 pF
     - 333.6 kHz
     - 325.6 kHz
     - +2.45%
     - 80.7 deg
     - 80.8 deg
   * - light
     - ff_hot
     - 120 pF
     - 333.2 kHz
     - 325.5 kHz
     - +2.36%
     - 77.6 deg
     - 77.9 deg
   * - light
     - ff_hot
     - 330 pF
     - 317.6 kHz
     - 312.7 kHz
     - +1.56%
     - 63.0 deg
     - 64.0 deg
   * - heavy
     - tt
     - 330 pF
     - 145.4 kHz
     - 146.0 kHz
     - -0.45%
     - 78.5 deg
     - 78.0 deg
   * - heavy
     - tt
     - 1 nF
     - 140.7 kHz
     - 141.4 kHz
     - -0.49%
     - 65.7 deg
     - 65.1 deg
   * - heavy
     - ss_cold
     - 330 pF
     - 126.4 kHz
     - 131.9 kHz
     - -4.19%
     - 78.3 deg
     - 76.8 deg
   * - heavy
     - ss_cold
     - 1 nF
     - 122.7 kHz
     - 127.1 kHz
     - -3.51%
     - 65.8 deg
     - 63.1 deg
   * - heavy
     - ss_hot
     - 330 pF
     - 105.4 kHz
     - 108.1 kHz
     - -2.46%
     - 80.2 deg
     - 79.3 deg
   * - heavy
     - ss_hot
     - 1 nF
     - 103.3 kHz
     - 105.6 kHz
     - -2.14%
     - 69.9 deg
     - 68.2 deg
   * - heavy
     - ff_cold
     - 330 pF
     - 144.0 kHz
     - 140.2 kHz
     - +2.72%
     - 77.5 deg
     - 77.9 deg
   * - heavy
     - ff_cold
     - 1 nF
     - 137.6 kHz
     - 135.2 kHz
     - +1.83%
     - 63.1 deg
     - 64.5 deg
   * - heavy
     - ff_hot
     - 330 pF
     - 160.8 kHz
     - 156.5 kHz
     - +2.76%
     - 79.1 deg
     - 79.4 deg
   * - heavy
     - ff_hot
     - 1 nF
     - 155.6 kHz
     - 152.3 kHz
     - +2.21%
     - 66.7 deg
     - 67.7 deg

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
     - 4.03 us
     - 4.09 us
     - -1.4%
   * - light
     - ss_cold
     - 4.26 us
     - 4.35 us
     - -2.1%
   * - light
     - ss_hot
     - 4.06 us
     - 4.13 us
     - -1.8%
   * - light
     - ff_cold
     - 4.48 us
     - 4.52 us
     - -1.1%
   * - light
     - ff_hot
     - 3.75 us
     - 3.79 us
     - -1.0%
   * - heavy
     - tt
     - 8.11 us
     - 8.53 us
     - -4.9%
   * - heavy
     - ss_cold
     - 8.47 us
     - 9.44 us
     - -10.3%
   * - heavy
     - ss_hot
     - 8.52 us
     - 9.30 us
     - -8.4%
   * - heavy
     - ff_cold
     - 9.70 us
     - 9.23 us
     - +5.1%
   * - heavy
     - ff_hot
     - 6.35 us
     - 6.14 us
     - +3.3%
