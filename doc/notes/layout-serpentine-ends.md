# PA cell layout: ends of the folded mirror resistors

Each mirror emitter resistor is one rsil PCell of five serial segments. The PCell joins the first two segments at the top, the next two at the bottom, and so on, so with an odd count the free ends are the bottom of the first segment and the top of the last. The first draft assumed the opposite, landed each emitter on the joint of the first two segments and grounded the joint of the last two. `signoff extract signoff/pa_core.toml pa_core` on that uncommitted draft then ran for over 10 minutes in Magic's ext2spice and was stopped, and a Magic run by hand showed three segments of each resistor between emitter and ground with the other two hanging. The emitter now lands on the top of the last (inner) segment and the ground stub leaves from the bottom of the first (outer) one, and extraction takes a few seconds.
