* only comments here, no command
*optran 0 0 0 100n 20u 0

