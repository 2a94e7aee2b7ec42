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
     - 248.0 kHz
     - 246.6 kHz
     - +0.56%
     - 78.5 deg
     - 74.8 deg
   * - light
     - tt
     - 120 pF
     - 248.2 kHz
     - 246.9 kHz
     - +0.53%
     - 75.9 deg
     - 72.2 deg
   * - light
     - tt
     - 330 pF
     - 241.4 kHz
     - 240.5 kHz
     - +0.41%
     - 63.2 deg
     - 59.4 deg
   * - light
     - ss_cold
     - 80 pF
     - 235.9 kHz
     - 245.0 kHz
     - -3.72%
     - 77.9 deg
     - 73.1 deg
   * - light
     - ss_cold
     - 120 pF
     - 236.2 kHz
     - 245.3 kHz
     - -3.73%
     - 75.2 deg
     - 69.9 deg
   * - light
     - ss_cold
     - 330 pF
     - 229.1 kHz
     - 236.1 kHz
     - -2.94%
     - 61.8 deg
     - 55.3 deg
   * - light
     - ss_hot
     - 80 pF
     - 210.4 kHz
     - 215.2 kHz
     - -2.20%
     - 79.7 deg
     - 75.5 deg
   * - light
     - ss_hot
     - 120 pF
     - 210.6 kHz
     - 215.4 kHz
     - -2.22%
     - 77.3 deg
     - 72.9 deg
   * - light
     - ss_hot
     - 330 pF
     - 206.0 kHz
     - 209.8 kHz
     - -1.80%
     - 65.6 deg
     - 60.4 deg
   * - light
     - ff_cold
     - 80 pF
     - 213.2 kHz
     - 204.5 kHz
     - +4.24%
     - 79.4 deg
     - 76.6 deg
   * - light
     - ff_cold
     - 120 pF
     - 213.2 kHz
     - 204.6 kHz
     - +4.18%
     - 76.7 deg
     - 74.2 deg
   * - light
     - ff_cold
     - 330 pF
     - 206.5 kHz
     - 199.9 kHz
     - +3.30%
     - 63.9 deg
     - 62.5 deg
   * - light
     - ff_hot
     - 80 pF
     - 266.8 kHz
     - 256.6 kHz
     - +3.97%
     - 78.9 deg
     - 75.9 deg
   * - light
     - ff_hot
     - 120 pF
     - 267.1 kHz
     - 257.0 kHz
     - +3.92%
     - 76.4 deg
     - 73.6 deg
   * - light
     - ff_hot
     - 330 pF
     - 260.8 kHz
     - 252.5 kHz
     - +3.30%
     - 64.3 deg
     - 62.4 deg
   * - heavy
     - tt
     - 330 pF
     - 125.6 kHz
     - 126.1 kHz
     - -0.36%
     - 78.3 deg
     - 75.4 deg
   * - heavy
     - tt
     - 1 nF
     - 123.6 kHz
     - 124.0 kHz
     - -0.37%
     - 67.4 deg
     - 64.4 deg
   * - heavy
     - ss_cold
     - 330 pF
     - 119.0 kHz
     - 125.2 kHz
     - -4.90%
     - 77.6 deg
     - 73.3 deg
   * - heavy
     - ss_cold
     - 1 nF
     - 116.9 kHz
     - 122.1 kHz
     - -4.28%
     - 66.1 deg
     - 60.6 deg
   * - heavy
     - ss_hot
     - 330 pF
     - 106.6 kHz
     - 109.9 kHz
     - -3.02%
     - 79.3 deg
     - 75.8 deg
   * - heavy
     - ss_hot
     - 1 nF
     - 105.2 kHz
     - 108.1 kHz
     - -2.69%
     - 69.3 deg
     - 65.0 deg
   * - heavy
     - ff_cold
     - 330 pF
     - 108.2 kHz
     - 104.5 kHz
     - +3.47%
     - 78.8 deg
     - 76.9 deg
   * - heavy
     - ff_cold
     - 1 nF
     - 106.1 kHz
     - 103.0 kHz
     - +2.97%
     - 67.9 deg
     - 66.9 deg
   * - heavy
     - ff_hot
     - 330 pF
     - 136.4 kHz
     - 132.1 kHz
     - +3.29%
     - 78.8 deg
     - 76.7 deg
   * - heavy
     - ff_hot
     - 1 nF
     - 134.3 kHz
     - 130.5 kHz
     - +2.92%
     - 68.3 deg
     - 66.9 deg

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
     - 3.74 us
     - 4.58 us
     - -18.4%
   * - light
     - ss_cold
     - 4.08 us
     - 5.00 us
     - -18.3%
   * - light
     - ss_hot
     - 3.90 us
     - 5.07 us
     - -23.0%
   * - light
     - ff_cold
     - 3.90 us
     - 4.86 us
     - -19.8%
   * - light
     - ff_hot
     - 3.47 us
     - 4.17 us
     - -16.7%
   * - heavy
     - tt
     - 7.36 us
     - 7.79 us
     - -5.6%
   * - heavy
     - ss_cold
     - 7.66 us
     - 8.13 us
     - -5.8%
   * - heavy
     - ss_hot
     - 8.31 us
     - 8.85 us
     - -6.1%
   * - heavy
     - ff_cold
     - 8.64 us
     - 7.25 us
     - +19.1%
   * - heavy
     - ff_hot
     - 6.80 us
     - 5.83 us
     - +16.7%
