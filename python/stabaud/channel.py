"""The bench channel between matched ends: the deck that its loss plot and its tests run.

    matched_deck(control, channel, title, sources_text=None) -> deck text
        benches/channel.spice (or `channel`) between 50 ohm a side: sp/sn drive ip/in through 50 ohm, op/on
        load 50 ohm to ground, with `control` as the body of the .control section. The default sources give
        1 V differential open circuit for AC (0.5 V a side, opposite signs), so v(op) - v(on) is S21 / 2 of
        the channel in a 100 ohm differential reference.
"""

DEFAULT_SOURCES = "Vp sp 0 DC 0 AC 0.5\nVn sn 0 DC 0 AC -0.5\n"


def matched_deck(control, channel, title, sources_text=None):
    """The channel between 50 ohm a side, with `control` run in its .control section."""
    if sources_text is None:
        sources_text = DEFAULT_SOURCES
    return f"""{title}
.param cscale=1
.include "{channel}"
{sources_text}Rsp sp ip 50
Rsn sn in 50
Xch ip in op on channel
Rlp op 0 50
Rln on 0 50
.control
set wr_vecnames
set wr_singlescale
option numdgt=12
{control}
quit
.endc
.end
"""
