// text helpers
#pragma once

#include <string>

namespace rageta {

std::string lower_case(std::string text);
std::string shell_quote(const std::string& text);
std::string trim(const std::string& text);

}
