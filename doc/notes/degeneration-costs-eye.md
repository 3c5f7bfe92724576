# Source degeneration cost the eye at ss_hot_lowr

Capacitive degeneration together with neutralization added 0.3 GHz of macro bandwidth but cut the ss_hot_lowr eye from 247 mV to between 177 and 210 mV, because that eye is limited by gain, not by settling. The degeneration was removed from the limiting stages.
