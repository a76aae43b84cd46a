* CODE TABLE OF THE DATASHEET, BY MIM AND TRANSISTOR CORNER
* The MIM corner moves the tank most, about 250 MHz between high and low. Fast transistors raise it
* by another 20 to 35 MHz, most of a step, so they take one code more. At the locked corners the
* MIM moves with the process, so mim defaults to proc; a corner that sets the two apart sets mim.
.param mim={proc}
.param code={(mim < -0.5 ? 2 : (mim > 0.5 ? 6 : 4)) + (proc > 0.5 ? 1 : 0)}
