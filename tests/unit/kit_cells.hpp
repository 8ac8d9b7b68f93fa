// kit cells of the typical corner for the tests
#pragma once

#include "liberty/reader.hpp"

#include <catch2/catch_test_macros.hpp>

#include <string>

namespace kit_cells {

inline const char* typ_liberty = "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";

// One cell of the kit's typical Liberty, read once
inline const rageta::liberty::Group& typ_cell(const std::string& name)
{
    static const rageta::liberty::Group library = rageta::liberty::read_file(typ_liberty);
    const rageta::liberty::Group* cell = library.group("cell", name);
    REQUIRE(cell != nullptr);
    return *cell;
}

}
