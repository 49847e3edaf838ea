* lpf bench with a leak that pulls G away from Y
ileak xdut.g 0 0.2p
