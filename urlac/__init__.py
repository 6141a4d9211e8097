# urlac cell generator
