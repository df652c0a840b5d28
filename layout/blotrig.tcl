# blotrig: the comparator and the bias above one channel, the one-shot turned half a turn below it so
# that its logic band faces the comparator's outputs, and the driver at the far end of the pulse.
# sense and vref leave at the north edge and gate at the east edge, with the channel, its vss
# tracks and the supply rails between them. The logic nets of the channel lie between empty
# heights, so that an edge on one couples little onto the next.

set top(blotrig) {
    rows {
        {{gap {clear trip}} comparator {gap {vss nbias vss pbias vss}} bias}
        {{oneshot 180} {gap wake} fill driver}
    }
    channel {vss pbias vss nbias vss ready - trip - empty - clear - wake - pulse {vdd 2} {vss 2}}
    rails {{vss ground} {vdd power}}
    pins {sense {north input} vref {north input} gate {east output}}
    shielded {pbias nbias}
    keepout sense
}
