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
     - 247.8 kHz
     - 246.4 kHz
     - +0.56%
     - 78.6 deg
     - 74.8 deg
   * - light
     - tt
     - 120 pF
     - 248.0 kHz
     - 246.7 kHz
     - +0.52%
     - 75.9 deg
     - 72.2 deg
   * - light
     - tt
     - 330 pF
     - 241.3 kHz
     - 240.3 kHz
     - +0.40%
     - 63.2 deg
     - 59.4 deg
   * - light
     - ss_cold
     - 80 pF
     - 235.7 kHz
     - 244.8 kHz
     - -3.72%
     - 78.0 deg
     - 73.1 deg
   * - light
     - ss_cold
     - 120 pF
     - 236.0 kHz
     - 245.1 kHz
     - -3.73%
     - 75.2 deg
     - 69.9 deg
   * - light
     - ss_cold
     - 330 pF
     - 228.9 kHz
     - 235.9 kHz
     - -2.95%
     - 61.8 deg
     - 55.3 deg
   * - light
     - ss_hot
     - 80 pF
     - 210.3 kHz
     - 215.0 kHz
     - -2.21%
     - 79.7 deg
     - 75.5 deg
   * - light
     - ss_hot
     - 120 pF
     - 210.4 kHz
     - 215.2 kHz
     - -2.22%
     - 77.3 deg
     - 72.9 deg
   * - light
     - ss_hot
     - 330 pF
     - 205.9 kHz
     - 209.7 kHz
     - -1.81%
     - 65.6 deg
     - 60.4 deg
   * - light
     - ff_cold
     - 80 pF
     - 213.0 kHz
     - 204.3 kHz
     - +4.24%
     - 79.4 deg
     - 76.6 deg
   * - light
     - ff_cold
     - 120 pF
     - 213.0 kHz
     - 204.5 kHz
     - +4.17%
     - 76.7 deg
     - 74.2 deg
   * - light
     - ff_cold
     - 330 pF
     - 206.3 kHz
     - 199.8 kHz
     - +3.29%
     - 63.9 deg
     - 62.5 deg
   * - light
     - ff_hot
     - 80 pF
     - 266.6 kHz
     - 256.4 kHz
     - +3.96%
     - 78.9 deg
     - 75.9 deg
   * - light
     - ff_hot
     - 120 pF
     - 266.9 kHz
     - 256.8 kHz
     - +3.91%
     - 76.4 deg
     - 73.7 deg
   * - light
     - ff_hot
     - 330 pF
     - 260.6 kHz
     - 252.3 kHz
     - +3.28%
     - 64.3 deg
     - 62.4 deg
   * - heavy
     - tt
     - 330 pF
     - 133.9 kHz
     - 134.3 kHz
     - -0.35%
     - 77.9 deg
     - 74.9 deg
   * - heavy
     - tt
     - 1 nF
     - 131.4 kHz
     - 131.8 kHz
     - -0.35%
     - 66.3 deg
     - 63.2 deg
   * - heavy
     - ss_cold
     - 330 pF
     - 126.8 kHz
     - 133.3 kHz
     - -4.85%
     - 77.1 deg
     - 72.7 deg
   * - heavy
     - ss_cold
     - 1 nF
     - 124.3 kHz
     - 129.7 kHz
     - -4.15%
     - 65.0 deg
     - 59.3 deg
   * - heavy
     - ss_hot
     - 330 pF
     - 113.3 kHz
     - 116.8 kHz
     - -3.00%
     - 78.9 deg
     - 75.4 deg
   * - heavy
     - ss_hot
     - 1 nF
     - 111.7 kHz
     - 114.7 kHz
     - -2.63%
     - 68.3 deg
     - 63.9 deg
   * - heavy
     - ff_cold
     - 330 pF
     - 115.3 kHz
     - 111.5 kHz
     - +3.47%
     - 78.4 deg
     - 76.5 deg
   * - heavy
     - ff_cold
     - 1 nF
     - 112.8 kHz
     - 109.6 kHz
     - +2.90%
     - 66.8 deg
     - 65.8 deg
   * - heavy
     - ff_hot
     - 330 pF
     - 145.4 kHz
     - 140.8 kHz
     - +3.28%
     - 78.4 deg
     - 76.3 deg
   * - heavy
     - ff_hot
     - 1 nF
     - 142.9 kHz
     - 138.9 kHz
     - +2.86%
     - 67.3 deg
     - 65.8 deg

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
     - 3.81 us
     - 4.68 us
     - -18.7%
   * - light
     - ss_cold
     - 4.14 us
     - 5.03 us
     - -17.7%
   * - light
     - ss_hot
     - 4.08 us
     - 5.20 us
     - -21.6%
   * - light
     - ff_cold
     - 4.00 us
     - 4.94 us
     - -19.0%
   * - light
     - ff_hot
     - 3.50 us
     - 4.19 us
     - -16.3%
   * - heavy
     - tt
     - 7.45 us
     - 8.22 us
     - -9.4%
   * - heavy
     - ss_cold
     - 7.91 us
     - 7.83 us
     - +1.0%
   * - heavy
     - ss_hot
     - 8.41 us
     - 9.24 us
     - -9.0%
   * - heavy
     - ff_cold
     - 8.53 us
     - 8.75 us
     - -2.5%
   * - heavy
     - ff_hot
     - 6.67 us
     - 6.94 us
     - -4.0%
