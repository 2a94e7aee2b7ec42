* No device models: the linear stages need none
