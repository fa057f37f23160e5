"""eslice: SKY130 cells built around hybrid GDI and pass-transistor adders."""
