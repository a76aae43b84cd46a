* CODE TABLE OF THE DATASHEET, BY PROCESS CORNER
.param code={proc < -0.5 ? 0 : (proc > 0.5 ? 6 : 3)}
