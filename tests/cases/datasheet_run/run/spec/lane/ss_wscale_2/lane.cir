* test deck: the channel instance only
xch tx_p tx_n pad_p pad_n channel len_cm=20
