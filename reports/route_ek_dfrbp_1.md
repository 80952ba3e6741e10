# A routing search kept with the sums of what it ran on

Written by `python -m elkeep.cells.route --cell ek_dfrbp_1 --metal2-cost 1000 --seeds 8 --rounds 600 --out reports/route_ek_dfrbp_1.md`. tests/test_14_route_record.py recomputes the sums (a changed
one fails: run the command again) and routes seed 1 again, whose line must be the same.

plan sha256 17c6316de72afafc6e8e78ea003eff75e8f2d510dbc8601c378aaea5a0d751b3
grid sha256 a6aace17d1948e0b76ee66845d42c39db0c0a3edeafaef0349510ee6f88129f7
settings sha256 f13bcbfefdcb856e0b92a21f4e6b8c2993af7c3434aa6c862fbacede805503d4

seed 1: no routing in 600 rounds: 4 cells still shared, e.g. m1 slot 6 track 4 (Db), m1 slot 25 track 3 (s), m1 slot 26 track 3 (s), m1 slot 37 track 1 (s) (M1.b between nets' Metal1; Mn.b between Metal2)
seed 2: no routing in 600 rounds: 8 cells still shared, e.g. m1 slot 12 track 2 (cn/m), m1 slot 13 track 1 (m), m1 slot 13 track 3 (cn), m1 slot 14 track 1 (m) (M1.b between nets' Metal1; Mn.b between Metal2)
seed 3: no routing in 600 rounds: 27 cells still shared, e.g. m1 slot 10 track 2 (Db/RESET_B), m1 slot 11 track 2 (RESET_B/cn), m1 slot 12 track 2 (RESET_B/m), m1 slot 13 track 1 (cp) (M1.b between nets' Metal1; Mn.b between Metal2)
seed 4: no routing in 600 rounds: 8 cells still shared, e.g. m1 slot 27 track 2 (s), m1 slot 27 track 3 (s/sn), m1 slot 28 track 1 (RESET_B), m1 slot 28 track 2 (s) (M1.b between nets' Metal1; Mn.b between Metal2)
seed 5: no routing in 600 rounds: 19 cells still shared, e.g. m1 slot 7 track 1 (Db), m1 slot 8 track 1 (Db), m1 slot 9 track 1 (Db), m1 slot 13 track 3 (cn) (M1.b between nets' Metal1; Mn.b between Metal2)
seed 6: no routing in 600 rounds: 8 cells still shared, e.g. m1 slot 6 track 4 (Db), m1 slot 15 track 0 (mb), m1 slot 16 track 0 (mb), m1 slot 18 track 1 (RESET_B) (M1.b between nets' Metal1; Mn.b between Metal2)
seed 7: no routing in 600 rounds: 13 cells still shared, e.g. m1 slot 6 track 3 (Db), m1 slot 7 track 3 (Db), m1 slot 8 track 3 (Db), m1 slot 9 track 3 (Db) (M1.b between nets' Metal1; Mn.b between Metal2)
seed 8: no routing in 600 rounds: 3 cells still shared, e.g. m1 slot 6 track 4 (Db), m1 slot 25 track 3 (s), m1 slot 26 track 3 (s) (M1.b between nets' Metal1; Mn.b between Metal2)
