* Square-law pfet for the class-AB stage of tests/cases/model_classab.spice
.model plevel1 pmos level=1 vto=-0.9 kp=28u lambda=0
