* ======================================================================
* trim_route.spice  route of the trim pins from the trim register
* ======================================================================
* The eight trim pins come from the patch's trim register over a route
* outside the drawn channel, which its extraction does not hold. Each
* carries 10 fF here, about 50 um of Metal2; without it a pin's node is
* only the 1 kohm of the bench and a few fF of gate and wire. The load
* alone did not keep the drawn channel's runs from stopping on 'timestep
* too small'; the time-step ceiling in burst.sp did (doc/failures.rst 5.16).
Cru0 TRIM_UP0 0 10f
Cru1 TRIM_UP1 0 10f
Cru2 TRIM_UP2 0 10f
Cru3 TRIM_UP3 0 10f
Crn0 TRIM_DN0 0 10f
Crn1 TRIM_DN1 0 10f
Crn2 TRIM_DN2 0 10f
Crn3 TRIM_DN3 0 10f
