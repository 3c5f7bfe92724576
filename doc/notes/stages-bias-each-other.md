# Identical stages set each other's bias

LA1's load drop sets LA2's input common mode. With a 600 uA tail master LA1 drew 5.4 mA at tt, pulled its output to 0.61 V and starved LA2 to 1.7 mA. The master stays at 400 uA and the LA load is chosen so that LA1's output sits near 0.75 V at tt.
