* lpf bench with both ends of the VCP range at one value
* The secant search then starts from two equal points, and no VCP in the range gives the 7.07 Hz setting.
set vcp_hi = 0.035
