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
     - 247.7 kHz
     - 246.2 kHz
     - +0.62%
     - 78.6 deg
     - 74.9 deg
   * - light
     - tt
     - 120 pF
     - 247.9 kHz
     - 246.5 kHz
     - +0.58%
     - 75.9 deg
     - 72.2 deg
   * - light
     - tt
     - 330 pF
     - 241.0 kHz
     - 239.9 kHz
     - +0.46%
     - 63.2 deg
     - 59.5 deg
   * - light
     - ss_cold
     - 80 pF
     - 235.7 kHz
     - 244.6 kHz
     - -3.65%
     - 78.0 deg
     - 73.1 deg
   * - light
     - ss_cold
     - 120 pF
     - 235.9 kHz
     - 244.8 kHz
     - -3.65%
     - 75.2 deg
     - 70.0 deg
   * - light
     - ss_cold
     - 330 pF
     - 228.7 kHz
     - 235.5 kHz
     - -2.87%
     - 61.9 deg
     - 55.5 deg
   * - light
     - ss_hot
     - 80 pF
     - 210.2 kHz
     - 214.8 kHz
     - -2.14%
     - 79.7 deg
     - 75.5 deg
   * - light
     - ss_hot
     - 120 pF
     - 210.4 kHz
     - 215.0 kHz
     - -2.15%
     - 77.3 deg
     - 72.9 deg
   * - light
     - ss_hot
     - 330 pF
     - 205.7 kHz
     - 209.4 kHz
     - -1.74%
     - 65.7 deg
     - 60.5 deg
   * - light
     - ff_cold
     - 80 pF
     - 212.9 kHz
     - 204.2 kHz
     - +4.29%
     - 79.4 deg
     - 76.6 deg
   * - light
     - ff_cold
     - 120 pF
     - 212.9 kHz
     - 204.3 kHz
     - +4.23%
     - 76.7 deg
     - 74.2 deg
   * - light
     - ff_cold
     - 330 pF
     - 206.2 kHz
     - 199.5 kHz
     - +3.35%
     - 64.0 deg
     - 62.6 deg
   * - light
     - ff_hot
     - 80 pF
     - 266.5 kHz
     - 256.2 kHz
     - +4.02%
     - 78.9 deg
     - 76.0 deg
   * - light
     - ff_hot
     - 120 pF
     - 266.8 kHz
     - 256.6 kHz
     - +3.97%
     - 76.4 deg
     - 73.7 deg
   * - light
     - ff_hot
     - 330 pF
     - 260.4 kHz
     - 251.9 kHz
     - +3.35%
     - 64.4 deg
     - 62.5 deg
   * - heavy
     - tt
     - 330 pF
     - 133.8 kHz
     - 134.2 kHz
     - -0.29%
     - 78.0 deg
     - 74.9 deg
   * - heavy
     - tt
     - 1 nF
     - 131.3 kHz
     - 131.6 kHz
     - -0.29%
     - 66.4 deg
     - 63.3 deg
   * - heavy
     - ss_cold
     - 330 pF
     - 126.8 kHz
     - 133.2 kHz
     - -4.78%
     - 77.2 deg
     - 72.8 deg
   * - heavy
     - ss_cold
     - 1 nF
     - 124.2 kHz
     - 129.4 kHz
     - -4.07%
     - 65.1 deg
     - 59.4 deg
   * - heavy
     - ss_hot
     - 330 pF
     - 113.3 kHz
     - 116.7 kHz
     - -2.93%
     - 78.9 deg
     - 75.4 deg
   * - heavy
     - ss_hot
     - 1 nF
     - 111.6 kHz
     - 114.5 kHz
     - -2.55%
     - 68.4 deg
     - 64.0 deg
   * - heavy
     - ff_cold
     - 330 pF
     - 115.3 kHz
     - 111.4 kHz
     - +3.52%
     - 78.4 deg
     - 76.5 deg
   * - heavy
     - ff_cold
     - 1 nF
     - 112.7 kHz
     - 109.5 kHz
     - +2.95%
     - 66.9 deg
     - 65.9 deg
   * - heavy
     - ff_hot
     - 330 pF
     - 145.3 kHz
     - 140.6 kHz
     - +3.35%
     - 78.4 deg
     - 76.3 deg
   * - heavy
     - ff_hot
     - 1 nF
     - 142.8 kHz
     - 138.7 kHz
     - +2.94%
     - 67.3 deg
     - 65.9 deg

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
     - 4.46 us
     - -14.4%
   * - light
     - ss_cold
     - 4.15 us
     - 4.79 us
     - -13.3%
   * - light
     - ss_hot
     - 4.11 us
     - 4.95 us
     - -16.9%
   * - light
     - ff_cold
     - 4.04 us
     - 4.71 us
     - -14.2%
   * - light
     - ff_hot
     - 3.50 us
     - 4.17 us
     - -16.0%
   * - heavy
     - tt
     - 7.43 us
     - 8.29 us
     - -10.4%
   * - heavy
     - ss_cold
     - 7.75 us
     - 9.09 us
     - -14.7%
   * - heavy
     - ss_hot
     - 8.11 us
     - 9.11 us
     - -11.0%
   * - heavy
     - ff_cold
     - 9.10 us
     - 7.75 us
     - +17.4%
   * - heavy
     - ff_hot
     - 6.72 us
     - 6.67 us
     - +0.9%
