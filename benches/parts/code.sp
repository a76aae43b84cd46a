* CODE TABLE OF THE DATASHEET, BY MIM CORNER
* The tank follows the MIM corner and hardly the transistors. At the locked corners the MIM moves
* with the process, so mim defaults to proc; a corner that sets the two apart sets mim.
.param mim={proc}
.param code={mim < -0.5 ? 2 : (mim > 0.5 ? 6 : 4)}
