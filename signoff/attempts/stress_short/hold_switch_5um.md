# Short stress: hold switches of 5/0.15 um

The hold was switched by the short detector, with GP, BP and SP held by
5/0.15 um pfets. In a scratch short deck outside the repository, with a crude
current limit, the short reached 2.35 V at ff_cold: REPN was pulled to
-0.4 V through XRN as the short started, and GP rose 0.12 V over VIN on
release.
