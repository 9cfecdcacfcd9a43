* source and drain diffusion of one fin, 6.5 nm wide and 34 nm long between gates
* with the kit's default junction cards this puts the schematic INVx2 within 0.7% of the kit's extracted
* INVx2 at 1.44 and 5.76 fF (datasheet, conditions)
.param fin_area=2.21e-16 fin_perimeter=8.1e-8
