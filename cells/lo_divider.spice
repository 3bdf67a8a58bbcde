.subckt lo_divider clkp clkn i ib q qb vdd vss

* latch q, open while clkp is high
* 2.5x the keeper so a new state always wins
xpassqn xq clkp ib vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* pmos for full swing through the gate
xpassqp xq clkn ib vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 2.5x the keeper so a new state always wins
xpassqbn xqb clkp i vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* pmos for full swing through the gate
xpassqbp xqb clkn i vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* weak keeper
xkeepqan xq xqb vss vss sg13_lv_nmos w=0.24u l=0.13u ng=1 as=0.0816p ad=0.0816p ps=1.16u pd=1.16u
* weak keeper
xkeepqap xq xqb vdd vdd sg13_lv_pmos w=0.36u l=0.13u ng=1 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u
* weak keeper
xkeepqbn xqb xq vss vss sg13_lv_nmos w=0.24u l=0.13u ng=1 as=0.0816p ad=0.0816p ps=1.16u pd=1.16u
* weak keeper
xkeepqbp xqb xq vdd vdd sg13_lv_pmos w=0.36u l=0.13u ng=1 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u

* drives one latch input and one driver
xoutqan q xqb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* pmos 2x for equal edges
xoutqap q xqb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
* drives one latch input and one driver
xoutqbn qb xq vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* pmos 2x for equal edges
xoutqbp qb xq vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u

* latch i, open while clkn is high
* 2.5x the keeper so a new state always wins
xpassin xi clkn q vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* pmos for full swing through the gate
xpassip xi clkp q vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 2.5x the keeper so a new state always wins
xpassibn xib clkn qb vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* pmos for full swing through the gate
xpassibp xib clkp qb vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* this keeper is 25 % wider than its twin to set the power-up state, because ngspice has no noise to leave the symmetric solution
xkeepian xi xib vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* weak keeper
xkeepiap xi xib vdd vdd sg13_lv_pmos w=0.36u l=0.13u ng=1 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u
* weak keeper
xkeepibn xib xi vss vss sg13_lv_nmos w=0.24u l=0.13u ng=1 as=0.0816p ad=0.0816p ps=1.16u pd=1.16u
* weak keeper
xkeepibp xib xi vdd vdd sg13_lv_pmos w=0.36u l=0.13u ng=1 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u

* drives one latch input and one driver
xoutian i xib vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* pmos 2x for equal edges
xoutiap i xib vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
* drives one latch input and one driver
xoutibn ib xi vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* pmos 2x for equal edges
xoutibp ib xi vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u

.ends lo_divider
