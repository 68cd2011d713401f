* The cells of bench ota_gain