# Follower headroom with four mirror units

With four lvt units of w=6 l=3 a side, PG at the ss_cold peak (55 uA) is 0.51 V, and the follower (pfet_01v8_lvt w=240 l=0.35, 70 uA, own well on PG) needs a V_SG of 0.54 V there. Y then sat at the ground rail, the mirror could not reach 55 uA, and PIN fell below 0 V in the DC run (exploratory DC deck, ss_cold, X at 0.95 V), so the gain from 5 to 55 uA read -11%.

## Fix

Six units a side raise PG at the ss_cold peak to 0.59 V, and a follower of w=480 nf=24 needs 0.50 V at 70 uA, so Y keeps about 0.09 V. The price is half as much gate capacitance again, 1.1 pF in all. The lvt follower can't go much lower, since doubling its width once more saves only 0.03 V at ss_cold.
