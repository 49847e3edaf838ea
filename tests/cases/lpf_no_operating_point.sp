* lpf bench with an operating point that cannot converge
* Two sources hold one node at two voltages, so no operating point exists.
vfight1 nfight 0 1
vfight2 nfight 0 2
