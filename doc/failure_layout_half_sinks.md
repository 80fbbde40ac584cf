# Half-unit sinks found no metal 2 track

DDCC2's X2 and Z2 sinks are five units a side over two rows (X Z X Z X over Z X Z X Z). Their
centroids agree along the rows but not across them, and five units a side have no point-symmetric
placement in two rows. We split each driver (2 um by 4 um) and its current-limit unit (80 um by
4 um) into two half units, ten a side, to place them as the X and Z tops are.

## Run

`make layout` on commit 6e64082 with the split: the layout script stopped with "no track for
xd2_sxa2 in the row". The 1 um drivers have source and drain strips too short to hold more than one
metal 2 track, and each half unit's source node needs one of its own in the same row.

## Fix

Not kept. The sinks stay as drawn, listed in signoff/pending. Taking the half units' source nodes
on metal 3 beside the row would need a change to the track assignment that we did not make.
