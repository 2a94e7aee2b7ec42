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
     - 306.4 kHz
     - 305.1 kHz
     - +0.42%
     - 80.3 deg
     - 79.9 deg
   * - light
     - tt
     - 120 pF
     - 305.8 kHz
     - 304.7 kHz
     - +0.37%
     - 77.0 deg
     - 76.7 deg
   * - light
     - tt
     - 330 pF
     - 289.9 kHz
     - 289.1 kHz
     - +0.28%
     - 62.1 deg
     - 61.6 deg
   * - light
     - ss_cold
     - 80 pF
     - 269.7 kHz
     - 279.1 kHz
     - -3.36%
     - 79.9 deg
     - 78.7 deg
   * - light
     - ss_cold
     - 120 pF
     - 269.2 kHz
     - 278.5 kHz
     - -3.35%
     - 76.7 deg
     - 75.2 deg
   * - light
     - ss_cold
     - 330 pF
     - 255.8 kHz
     - 262.2 kHz
     - -2.42%
     - 62.0 deg
     - 59.2 deg
   * - light
     - ss_hot
     - 80 pF
     - 224.7 kHz
     - 228.9 kHz
     - -1.82%
     - 81.6 deg
     - 80.8 deg
   * - light
     - ss_hot
     - 120 pF
     - 224.4 kHz
     - 228.6 kHz
     - -1.83%
     - 79.0 deg
     - 78.1 deg
   * - light
     - ss_hot
     - 330 pF
     - 216.8 kHz
     - 219.9 kHz
     - -1.40%
     - 66.8 deg
     - 65.0 deg
   * - light
     - ff_cold
     - 80 pF
     - 299.5 kHz
     - 288.4 kHz
     - +3.86%
     - 79.6 deg
     - 80.1 deg
   * - light
     - ff_cold
     - 120 pF
     - 298.5 kHz
     - 287.8 kHz
     - +3.72%
     - 75.9 deg
     - 76.7 deg
   * - light
     - ff_cold
     - 330 pF
     - 278.3 kHz
     - 271.6 kHz
     - +2.47%
     - 59.5 deg
     - 61.3 deg
   * - light
     - ff_hot
     - 80 pF
     - 336.0 kHz
     - 323.6 kHz
     - +3.83%
     - 81.0 deg
     - 81.2 deg
   * - light
     - ff_hot
     - 120 pF
     - 335.4 kHz
     - 323.2 kHz
     - +3.75%
     - 77.9 deg
     - 78.4 deg
   * - light
     - ff_hot
     - 330 pF
     - 319.2 kHz
     - 310.0 kHz
     - +2.96%
     - 63.5 deg
     - 64.8 deg
   * - heavy
     - tt
     - 330 pF
     - 146.0 kHz
     - 145.0 kHz
     - +0.67%
     - 78.6 deg
     - 78.2 deg
   * - heavy
     - tt
     - 1 nF
     - 141.0 kHz
     - 140.2 kHz
     - +0.57%
     - 65.9 deg
     - 65.6 deg
   * - heavy
     - ss_cold
     - 330 pF
     - 127.1 kHz
     - 131.1 kHz
     - -3.07%
     - 78.4 deg
     - 77.1 deg
   * - heavy
     - ss_cold
     - 1 nF
     - 123.1 kHz
     - 126.3 kHz
     - -2.50%
     - 66.1 deg
     - 63.7 deg
   * - heavy
     - ss_hot
     - 330 pF
     - 105.7 kHz
     - 107.4 kHz
     - -1.61%
     - 80.2 deg
     - 79.3 deg
   * - heavy
     - ss_hot
     - 1 nF
     - 103.3 kHz
     - 104.7 kHz
     - -1.32%
     - 69.9 deg
     - 68.4 deg
   * - heavy
     - ff_cold
     - 330 pF
     - 144.7 kHz
     - 139.1 kHz
     - +4.02%
     - 77.6 deg
     - 78.1 deg
   * - heavy
     - ff_cold
     - 1 nF
     - 137.9 kHz
     - 133.8 kHz
     - +3.09%
     - 63.2 deg
     - 64.8 deg
   * - heavy
     - ff_hot
     - 330 pF
     - 162.0 kHz
     - 155.9 kHz
     - +3.94%
     - 77.5 deg
     - 78.0 deg
   * - heavy
     - ff_hot
     - 1 nF
     - 153.0 kHz
     - 148.4 kHz
     - +3.12%
     - 62.9 deg
     - 64.2 deg
