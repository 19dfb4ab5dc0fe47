* No cells here
