* The cells of bench coarse_loop