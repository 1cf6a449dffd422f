* ==============================================================================
* lna_passives.sp  lumped inductors and pad model of the macro
* ==============================================================================

* ------------------------------------------------------------------------------
* Inductor, Q of 10 at 2.44 GHz
* ------------------------------------------------------------------------------
* The loss is a series resistor of 2 pi f0 L / Q, so .noise counts it.

.subckt lna_inductor A B l=1n q=10 f0=2.44e9
lind  A    mid  {l}
rloss mid  B    {6.283185307*f0*l/q}
.ends lna_inductor

* ------------------------------------------------------------------------------
* Ground-shielded RF pad, substrate network removed
* ------------------------------------------------------------------------------

.subckt lna_pad PAD VSS
cpad  PAD  VSS  161f
.ends lna_pad
