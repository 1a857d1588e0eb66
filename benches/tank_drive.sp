* =============================================================================
* tank_drive.sp   Differential sine behind the tank's impedance
* =============================================================================
*
* Included by the block benches, which set fin and amp. Each side is a sine
* behind 100 ohm (200 ohm differential Rp) across 6 pF and an inductor tuned
* to fin, so the block sees the tank impedance at every harmonic.

.param vcm=0.7 rside=100 ctank=6p
.param ltank={1/((2*3.14159265*fin)**2*ctank)}

Vdrvp   drvp   0      SIN({vcm} {amp/2}  {fin})
Vdrvn   drvn   0      SIN({vcm} {-amp/2} {fin})
Rsrcp   drvp   tankp  {rside}
Rsrcn   drvn   tankn  {rside}
Ctankp  tankp  0      {ctank}
Ctankn  tankn  0      {ctank}
Ltankp  tankp  cm     {ltank}
Ltankn  tankn  cm     {ltank}
Vcm     cm     0      {vcm}
