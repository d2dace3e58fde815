# Short stress: hold switches of 10/0.15 um

The same scratch deck as the 5/0.15 um attempt, with 10/0.15 um hold
switches. The release fell to 2.02 V, and the start of the short stayed at
2.35 V, because a wider switch does not reach REPN.
