* the test logic's outputs held low through 1 kOhm, as in mission mode after reset; for
* decks where no logic acts, so that one session can run several analyses
.subckt fieref_logic_held TCK TDI TRST_N PD VDDD VSSA TEN SELA SELB PDO
rten TEN VSSA 1k
rsela SELA VSSA 1k
rselb SELB VSSA 1k
rpdo PDO VSSA 1k
.ends fieref_logic_held
