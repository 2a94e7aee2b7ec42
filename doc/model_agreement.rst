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
     - 304.6 kHz
     - 303.2 kHz
     - +0.48%
     - 80.4 deg
     - 80.1 deg
   * - light
     - tt
     - 120 pF
     - 303.6 kHz
     - 302.3 kHz
     - +0.44%
     - 77.2 deg
     - 76.9 deg
   * - light
     - tt
     - 330 pF
     - 286.9 kHz
     - 286.0 kHz
     - +0.33%
     - 62.8 deg
     - 62.4 deg
   * - light
     - ss_cold
     - 80 pF
     - 268.5 kHz
     - 277.6 kHz
     - -3.25%
     - 80.1 deg
     - 79.0 deg
   * - light
     - ss_cold
     - 120 pF
     - 267.8 kHz
     - 276.7 kHz
     - -3.21%
     - 77.0 deg
     - 75.5 deg
   * - light
     - ss_cold
     - 330 pF
     - 253.9 kHz
     - 259.8 kHz
     - -2.27%
     - 62.7 deg
     - 60.1 deg
   * - light
     - ss_hot
     - 80 pF
     - 224.0 kHz
     - 228.0 kHz
     - -1.75%
     - 81.7 deg
     - 81.0 deg
   * - light
     - ss_hot
     - 120 pF
     - 223.6 kHz
     - 227.5 kHz
     - -1.74%
     - 79.2 deg
     - 78.3 deg
   * - light
     - ss_hot
     - 330 pF
     - 215.5 kHz
     - 218.3 kHz
     - -1.29%
     - 67.3 deg
     - 65.6 deg
   * - light
     - ff_cold
     - 80 pF
     - 408.0 kHz
     - 394.5 kHz
     - +3.43%
     - 79.1 deg
     - 79.5 deg
   * - light
     - ff_cold
     - 120 pF
     - 405.9 kHz
     - 393.0 kHz
     - +3.27%
     - 75.2 deg
     - 75.9 deg
   * - light
     - ff_cold
     - 330 pF
     - 374.9 kHz
     - 367.3 kHz
     - +2.05%
     - 58.6 deg
     - 60.1 deg
   * - light
     - ff_hot
     - 80 pF
     - 333.4 kHz
     - 321.1 kHz
     - +3.85%
     - 81.0 deg
     - 81.3 deg
   * - light
     - ff_hot
     - 120 pF
     - 332.3 kHz
     - 320.3 kHz
     - +3.76%
     - 78.0 deg
     - 78.5 deg
   * - light
     - ff_hot
     - 330 pF
     - 315.1 kHz
     - 306.1 kHz
     - +2.95%
     - 64.0 deg
     - 65.3 deg
   * - heavy
     - tt
     - 330 pF
     - 145.3 kHz
     - 144.3 kHz
     - +0.69%
     - 78.7 deg
     - 78.4 deg
   * - heavy
     - tt
     - 1 nF
     - 140.1 kHz
     - 139.3 kHz
     - +0.60%
     - 66.4 deg
     - 66.0 deg
   * - heavy
     - ss_cold
     - 330 pF
     - 126.7 kHz
     - 130.6 kHz
     - -3.01%
     - 78.6 deg
     - 77.3 deg
   * - heavy
     - ss_cold
     - 1 nF
     - 122.6 kHz
     - 125.7 kHz
     - -2.43%
     - 66.6 deg
     - 64.3 deg
   * - heavy
     - ss_hot
     - 330 pF
     - 105.4 kHz
     - 107.1 kHz
     - -1.57%
     - 80.3 deg
     - 79.5 deg
   * - heavy
     - ss_hot
     - 1 nF
     - 103.0 kHz
     - 104.3 kHz
     - -1.26%
     - 70.2 deg
     - 68.7 deg
   * - heavy
     - ff_cold
     - 330 pF
     - 197.2 kHz
     - 190.2 kHz
     - +3.67%
     - 76.9 deg
     - 77.4 deg
   * - heavy
     - ff_cold
     - 1 nF
     - 186.8 kHz
     - 181.9 kHz
     - +2.73%
     - 62.2 deg
     - 63.6 deg
   * - heavy
     - ff_hot
     - 330 pF
     - 161.2 kHz
     - 155.0 kHz
     - +3.95%
     - 77.7 deg
     - 78.2 deg
   * - heavy
     - ff_hot
     - 1 nF
     - 152.3 kHz
     - 147.7 kHz
     - +3.15%
     - 63.5 deg
     - 64.8 deg
